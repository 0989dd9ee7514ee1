"""rppd and cap_cmim formulas of the kit"""

import math

from .layout import tech

# rppd as the kit's resistors_mod.lib draws it: width offset, head resistance per um of width,
# and the temperature coefficients of the sheet and of the heads about 27 degC. The subcircuit widens
# the body by 6 nm and the r3_cmc model (xw) by 6 nm more
RPPD_WIDTH_OFFSET_UM = 0.012
RPPD_HEAD_OHM_UM = 35.0
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
RPPD_HEAD_TC1 = -950e-6
RPPD_TNOM = 27.0

# rppd body capacitance of the kit's subcircuit, at each end: area over half the body and one head, and perimeter
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_PERIMETER_F_PER_UM = 25e-18
RPPD_HEAD_UM = 0.86

# rppd Metal1 contact at each end, as the kit's PCell draws it: 0.3 um tall and 20 nm inside the body's edges
RPPD_CONTACT_UM = 0.3
RPPD_CONTACT_INSET_UM = 0.02

# cap_cmim: area and perimeter capacitance of the kit's cmim_core at cap_typ
CMIM_FF_PER_UM2 = 1.5
CMIM_FF_PER_UM = 0.04


class PassiveError(RuntimeError):
    pass


def rppd_ohm(w_um, l_um, rsh, temp=RPPD_TNOM):
    delta = temp - RPPD_TNOM
    body = rsh * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    heads = 2 * RPPD_HEAD_OHM_UM / w_um * (1 + RPPD_HEAD_TC1 * delta)
    return body + heads


def rppd_length(ohm, w_um, rsh, up=False):
    """Body length in um that gives a resistance at 27 degC, to 0.01 um."""
    body = ohm - 2 * RPPD_HEAD_OHM_UM / w_um
    if body <= 0:
        raise PassiveError(f"{ohm:.4g} ohm is below the two heads of a {w_um:g} um rppd")
    length = body * (w_um + RPPD_WIDTH_OFFSET_UM) / rsh * 100
    return (math.ceil(length - 1e-6) if up else round(length)) / 100


def rppd_contact_cuts(w_um):
    """Via1 cuts that an array drawn over one Metal1 contact of an rppd of this width holds."""
    if isinstance(w_um, bool) or not isinstance(w_um, (int, float)) or not w_um > 0:
        raise PassiveError(f"an rppd's width must be a positive length in um, not {w_um!r}")
    contact = w_um - 2 * RPPD_CONTACT_INSET_UM
    return max(0, tech.cut_count(contact)) * max(0, tech.cut_count(RPPD_CONTACT_UM))


def rppd_unit_rating_ma(w_um):
    """Current in mA that one rppd may carry: its body by width, and the Via1 array on each end's contact."""
    cuts = rppd_contact_cuts(w_um)
    return round(min(tech.EM_MA_PER_UM["rppd"] * w_um, cuts * tech.EM_MA_PER_VIA), 9)


def rppd_end_capacitance(part):
    """Body capacitance to the substrate at each end of an rppd."""
    length = part["l_um"] + RPPD_HEAD_UM
    return RPPD_AREA_F_PER_UM2 * length * part["w_um"] / 2 + RPPD_PERIMETER_F_PER_UM * (length + part["w_um"])


def cmim_side(capacitance_ff):
    """Side in um of a square cap_cmim plate, to 0.05 um."""
    area, perimeter = CMIM_FF_PER_UM2, 4 * CMIM_FF_PER_UM
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance_ff)) / (2 * area)
    return round(round(side / 0.05) * 0.05, 2)


def cmim_capacitance(part):
    """cap_cmim of a plate in F, at cap_typ."""
    perimeter = 2 * (part["w_um"] + part["l_um"])
    return (CMIM_FF_PER_UM2 * part["w_um"] * part["l_um"] + CMIM_FF_PER_UM * perimeter) * 1e-15
