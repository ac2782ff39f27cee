"""res_high_po and cap_mim_m3_1 sizes at the typical corner of the SKY130 kit."""

import math
from dataclasses import dataclass

# Kit values at typical: sw_sky130_fd_pr__res_high_po_rs, rhead_ps, the body's
# width and length offsets, the poly body temperature coefficients, and for the
# MIM sw_cap_mim_ca and sw_cap_mim_dw. They are typed in from the kit's
# parameters_res_nom.spice, models_resistors.spice, parameters_cap_nom.spice and
# models_capacitors.spice.
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8312
HIGH_PO_HEAD_WIDTH = 0.1558
HIGH_PO_BODY_WIDTH = -0.001
HIGH_PO_BODY_LENGTH = 0.247
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 0.122e-5
HIGH_PO_TNOM = 30.0
MIM_CAPACITANCE = 2e-15
MIM_EDGE = 0.15

GRID = 0.01
TYPICAL_TEMP = 27.0


def high_po_resistance(length_um, width_um=1.0, temp=TYPICAL_TEMP):
    """Body plus heads of one res_high_po, in Ohm, for w >= 0.69 um."""
    if width_um < 0.69 or length_um <= 0:
        raise ValueError("res_high_po needs w >= 0.69 um and a positive length")
    body_width = width_um + HIGH_PO_BODY_WIDTH
    head = HIGH_PO_HEAD / (body_width + HIGH_PO_HEAD_WIDTH)
    delta = temp - HIGH_PO_TNOM
    body = (HIGH_PO_SHEET * (length_um + HIGH_PO_BODY_LENGTH) / body_width
            * (1.0 + HIGH_PO_TC1 * delta + HIGH_PO_TC2 * delta * delta))
    return head + body


def high_po_length(ohms, width_um=1.0, temp=TYPICAL_TEMP):
    """Drawn length in um, on a 0.01 um grid, for a target resistance."""
    per_um = high_po_resistance(2.0, width_um, temp) - high_po_resistance(1.0, width_um, temp)
    length = 1.0 + (ohms - high_po_resistance(1.0, width_um, temp)) / per_um
    if length <= 0:
        raise ValueError(f"{ohms:.4g} Ohm is below the heads of one res_high_po")
    return round(length / GRID) * GRID


def mim_capacitance(width_um, length_um):
    return MIM_CAPACITANCE * (width_um + MIM_EDGE) * (length_um + MIM_EDGE)


@dataclass(frozen=True)
class MimArray:
    units: int
    side_um: float

    @property
    def capacitance(self):
        return self.units * mim_capacitance(self.side_um, self.side_um)


def mim_array(farads, largest_side_um=30.0):
    """Fewest equal square cap_mim_m3_1 units, each at most largest_side_um on a side."""
    if farads <= 0:
        raise ValueError("capacitance must be positive")
    units = math.ceil(farads / mim_capacitance(largest_side_um, largest_side_um) * (1 - 1e-12))
    side = math.sqrt(farads / (units * MIM_CAPACITANCE)) - MIM_EDGE
    side = min(round(side / GRID) * GRID, largest_side_um)
    return MimArray(units, round(side, 2))
