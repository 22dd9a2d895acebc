import math

import pytest

from kauri import floorplan


def test_wire_known_answer():
    # 100 x 1 um of met4: 842 aF of area and 7409 aF of fringe
    assert floorplan.wire_farads("met4", 100.0, 1.0) == pytest.approx(8.251e-15, rel=1e-3)


def test_shift_known_answer_and_square_law():
    added = 24.7e-15  # 1 % of the 2.47 pF tank at 3.2 GHz gives 0.5 %
    assert floorplan.wiring_shift(3.2e9, added) == pytest.approx(24.7e-15 * (2 * math.pi * 3.2e9) ** 2 * 1e-9 / 2)
    assert floorplan.wiring_shift(3.2e9, added) == pytest.approx(0.005, rel=0.01)
    assert floorplan.wiring_shift(6.4e9, added) == pytest.approx(4 * floorplan.wiring_shift(3.2e9, added))


def test_added_counts_ground_half_and_coupling_whole():
    wires = [("rail", "met5", 100.0, 2.0)]
    node = floorplan.node_farads(wires)
    assert floorplan.added_differential(wires, [], 0.0) == pytest.approx(node / 2)
    assert floorplan.added_differential(wires, [("met2", 10.0)], 0.0) == pytest.approx(node / 2 + 500e-18)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        floorplan.wire_farads("met9", 10.0, 1.0)
    with pytest.raises(ValueError):
        floorplan.wire_farads("met1", -1.0, 1.0)
    with pytest.raises(ValueError):
        floorplan.coupling_farads([("met5", 10.0)])
    with pytest.raises(ValueError):
        floorplan.wiring_shift(0.0)
