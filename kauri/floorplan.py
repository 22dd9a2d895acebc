import math

# METAL TO SUBSTRATE
# Area (aF/um^2) and fringe (aF/um) capacitance of each layer over field oxide, from the kit's
# Magic extraction rules (defaultareacap and defaultperimeter), which the drawn core's extraction uses.
LAYERS = {
    "met1": (25.78, 40.57),
    "met2": (17.5, 37.76),
    "met3": (12.37, 40.99),
    "met4": (8.42, 36.68),
    "met5": (6.32, 38.85),
}

# Same-layer coupling of two parallel wires (aF/um) at the spacing given there, from the same rules.
SIDEWALL = {"met2": (50.0, 0.3), "met3": (74.0, 0.40)}

COIL_INDUCTANCE = 1e-9  # differential

# WIRES ON ONE TANK NODE
# The floorplan that the draw will use, for p (n is its mirror image): name, layer, length and
# width in um. The schematic already carries cwire_p = 8 fF for this node inside dco_core.
#
#   +---------------------------------------------------------------+
#   | pad array p | series MIM p | pair + dummies | series MIM n | pad array n |
#   |             |  tracking units p  | tail | tracking units n  |             |
#   |     fixed MIM halves over the pair, coil ports at the top edge           |
#   +---------------------------------------------------------------+
#
# The fixed MIM is split into two halves with their bottom plates on opposite nodes, so each node
# carries one half-plate. The series MIM's top plate is on the tank node and its bottom plate on the
# series node, where it only adds to the pad.
WIRES = [
    ("drain fingers", "met1", 9 * 6.0, 0.5),     # nine drain fingers of 5 um devices, strapped
    ("drain strap", "met2", 60.0, 1.0),          # across the common-centroid row with dummies
    ("cross-coupling", "met2", 40.0, 0.8),       # drain row to the other device's gates
    ("tank rail", "met5", 140.0, 4.0),           # pair to series MIM, fixed MIM and the bank port
    ("coil port", "met5", 40.0, 4.0),            # rail to the top edge
    ("bank port", "met4", 30.0, 3.0),            # rail to the PVT and acquisition banks' taps
    ("fixed MIM half-plate", "met3", 4 * 17.0, 17.0),  # perimeter 4 x 17 um, area 17 x 17 um
]

# Parallel runs of p and n (layer, length in um): the strap and the cross-coupling meet the other
# node's wires inside the pair.
COUPLED = [("met2", 60.0)]

ESTIMATED = 8e-15  # cwire_p in dco_core


def wire_farads(layer, length, width):
    """Capacitance to substrate of one straight wire, area and both edges."""
    if layer not in LAYERS:
        raise ValueError(f"no capacitance rule for layer {layer}")
    if length <= 0 or width <= 0:
        raise ValueError(f"a wire needs a positive length and width, not {length} x {width} um")
    area, fringe = LAYERS[layer]
    return (area * length * width + fringe * 2 * (length + width)) * 1e-18


def plate_farads(layer, side):
    """A square plate of the given side."""
    return wire_farads(layer, side, side)


def node_farads(wires=WIRES):
    """Drawn capacitance of one tank node to ground."""
    total = 0.0
    for name, layer, length, width in wires:
        if name.endswith("half-plate"):
            total += plate_farads(layer, width)
        else:
            total += wire_farads(layer, length, width)
    return total


def coupling_farads(runs=COUPLED):
    total = 0.0
    for layer, length in runs:
        if layer not in SIDEWALL:
            raise ValueError(f"no sidewall rule for layer {layer}")
        total += SIDEWALL[layer][0] * length * 1e-18
    return total


def added_differential(wires=WIRES, runs=COUPLED, estimated=ESTIMATED):
    """Differential tank capacitance that the drawn wiring adds beyond the schematic's estimate.

    A capacitance to ground on each node counts half across the tank, one from p to n counts whole.
    """
    return (node_farads(wires) - estimated) / 2 + coupling_farads(runs)


def wiring_shift(frequency, added=None):
    """Fractional fall of the tank frequency when the drawn wiring is added, at this frequency.

    The tank's capacitance is 1 / (w^2 L), so a small added C lowers f by C w^2 L / 2, which grows
    as the square of the frequency.
    """
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency}")
    added = added_differential() if added is None else added
    omega = 2 * math.pi * frequency
    return added * omega ** 2 * COIL_INDUCTANCE / 2
