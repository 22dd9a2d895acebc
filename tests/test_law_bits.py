import numpy as np
import pytest

from kauri import model
from kauri import plant as kp

# The tracking bits the kit model gives the first bank, in units of a 2.9e-5 relative capacitance
TRK_BITS = [0.58, 1.51, 3.54, 7.75, 16.3, 33.4]
UNIT = 2.9e-5


def bit_plant():
    weights = {"pvt": [0.03 * 2 ** bit for bit in range(4)], "acq": [2.0e-3 * 2 ** bit for bit in range(5)],
               "trk": [UNIT * bit for bit in TRK_BITS]}
    return kp.merged(kp.NOMINAL, {"dco": {"f0_hz": 3.5e9, "weights": weights, "l_white_1mhz_dbc": -120.0,
                                          "walk_rms_s": 2e-14}})


def test_code_frequency_steps_by_each_bit():
    p = bit_plant()
    load = 1 + 7 * 0.03 + 16 * 2.0e-3
    for code in (0, 1, 2, 3, 15, 31, 32, 47, 48, 63):
        expected = load + UNIT * sum(weight for bit, weight in enumerate(TRK_BITS) if (code >> bit) & 1)
        assert kp.code_frequency(p, 7, 16, code) == pytest.approx(3.5e9 / np.sqrt(expected), rel=1e-12)


def test_code_frequency_known_step_at_the_carry():
    p = bit_plant()
    load = 1 + 7 * 0.03 + 16 * 2.0e-3
    below = load + UNIT * sum(TRK_BITS[:5])  # 31
    above = load + UNIT * TRK_BITS[5]  # 32
    step = kp.code_frequency(p, 7, 16, 31) / kp.code_frequency(p, 7, 16, 32) - 1
    assert step == pytest.approx(np.sqrt(above / below) - 1, rel=1e-9)
    ratio = (TRK_BITS[5] - sum(TRK_BITS[:5])) / (sum(TRK_BITS) / 63)
    assert ratio == pytest.approx(3.715, abs=0.001)
    mean = 1 - np.sqrt(below / (below + UNIT * sum(TRK_BITS) / 63))
    assert step / mean == pytest.approx(ratio, rel=0.01)
    assert kp.code_frequency(p, 7, 16, 1) / kp.code_frequency(p, 7, 16, 2) - 1 == pytest.approx(
        0.5 * UNIT * (TRK_BITS[1] - TRK_BITS[0]) / (load + UNIT * TRK_BITS[0]), rel=1e-3)


def test_local_step_follows_the_bits():
    p = bit_plant()
    carry = model.local_step_s(p, 7, 16, 31.4)
    bit0 = model.local_step_s(p, 7, 16, 0)
    assert carry == pytest.approx((kp.code_frequency(p, 7, 16, 31) / kp.code_frequency(p, 7, 16, 32) - 1) / 100e6, rel=1e-4)
    assert carry / bit0 == pytest.approx((TRK_BITS[5] - sum(TRK_BITS[:5])) / TRK_BITS[0], rel=0.02)
    (low, low_code), (high, high_code) = model.step_extremes(p, 7, 16)
    assert high_code == 31 and high == pytest.approx(carry)
    assert low_code % 2 == 0 and low <= bit0  # a bit-0 step, smallest at the top of the bank
    flipped = kp.merged(p, {"dco": {"weights": {"trk": [UNIT * bit for bit in TRK_BITS[::-1]]}}})
    assert model.step_extremes(flipped, 7, 16)[1][1] != 31


def test_tracking_figures_give_bandwidth_at_both_steps():
    figures = model.tracking_figures(bit_plant())
    assert figures["step_min_s"] < figures["step_s"] < figures["step_max_s"]
    assert figures["bw_step_min_hz"] < figures["bw_step_max_hz"]
