"""The hand calculation of the first sizes, as written in the design document."""

import math

# kit values read from the ngspice models
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_END_OHM_M = 35e-6
RPPD_WIDTH_BIAS_UM = 0.006
THERMAL_VOLTAGE = 0.02585
EMITTER_OHM_AT_NX4 = 7.13
BASE_OHM_AT_NX4 = 6.93 + 22.0
BETA = 4.81e-17 / 1.9e-19

# operating-point assumptions of the calculation
REFERENCE_GATE_V = 0.57
VBE_INPUT_V = 0.88
VBE_QUAD_V = 0.88
VBE_FOLLOWER_V = 0.80
SUPPLY_V = 3.3
LOGIC_HIGH_V = 1.2


def rppd_ohm(width_um, length_um, corner="typ"):
    return RPPD_SHEET[corner] * length_um / (width_um + RPPD_WIDTH_BIAS_UM) + 2 * RPPD_END_OHM_M / (width_um * 1e-6)


def unit_current(sizes, corner="typ", path="i"):
    """The LSB current, scaled from the reference by the width of a unit over the width of the diode."""
    reference = sizes["reference"]
    resistor = rppd_ohm(reference["width"], reference["length"], corner)
    return (SUPPLY_V - REFERENCE_GATE_V) / resistor * sizes["dac"]["unit_width"][path] / reference["diode_width"]


def reference_current(sizes, corner="typ"):
    reference = sizes["reference"]
    return (SUPPLY_V - REFERENCE_GATE_V) / rppd_ohm(reference["width"], reference["length"], corner)


def sign_current(sizes, corner="typ"):
    return reference_current(sizes, corner) * sizes["sign"]["tail_width"] / sizes["reference"]["diode_width"]


def full_scale(sizes, corner="typ"):
    return unit_current(sizes, corner) * (2 ** sizes["dac"]["bits"] - 1)


def divider(sizes, corner="typ"):
    bias = sizes["bias"]
    top = rppd_ohm(bias["top_width"], bias["top_length"], corner)
    middle = rppd_ohm(bias["middle_width"], bias["middle_length"], corner)
    bottom = rppd_ohm(bias["bottom_width"], bias["bottom_length"], corner)
    total = top + middle + bottom
    return {"current": SUPPLY_V / total, "bias_v": SUPPLY_V * (middle + bottom) / total, "logic_v": SUPPLY_V * bottom / total}


def stack(sizes, code=90, corner="typ"):
    """Node voltages with both VGAs at one code and positive signs."""
    load = rppd_ohm(sizes["load"]["width"], sizes["load"]["length"], corner)
    tail = (unit_current(sizes, corner, "i") + unit_current(sizes, corner, "q")) / 2 * code
    sign = sizes["sign"]
    swing = sign_current(sizes, corner) * rppd_ohm(sign["load_width"], sign["load_length"], corner)
    bias = divider(sizes, corner)
    sign_high = SUPPLY_V - VBE_FOLLOWER_V
    return {
        "output_v": SUPPLY_V - tail * load,
        "sign_high_v": sign_high,
        "sign_low_v": sign_high - swing,
        "collector_v": sign_high - VBE_QUAD_V,
        "tail_v": bias["bias_v"] - VBE_INPUT_V,
        "bias_v": bias["bias_v"],
        "logic_v": bias["logic_v"],
    }


def supply_current(sizes, code=90, corner="typ"):
    sign = sizes["sign"]
    levels = stack(sizes, code, corner)
    pulldown = rppd_ohm(sign["pulldown_width"], sign["pulldown_length"], corner)
    followers = 2 * (levels["sign_high_v"] + levels["sign_low_v"]) / pulldown
    tails = (unit_current(sizes, corner, "i") + unit_current(sizes, corner, "q")) * code
    return tails + reference_current(sizes, corner) + divider(sizes, corner)["current"] + 2 * sign_current(sizes, corner) + followers


def low_frequency_gain(sizes, code=None, corner="typ"):
    """Differential gain of one VGA: Gm = gm / (1 + gm (re + rb / (beta + 1))) into the load beside 50 ohm."""
    code = 2 ** sizes["dac"]["bits"] - 1 if code is None else code
    nx = sizes["input_pair"]["nx"]
    collector = unit_current(sizes, corner) * code / 2
    gm = collector / THERMAL_VOLTAGE
    degeneration = EMITTER_OHM_AT_NX4 * 4 / nx + BASE_OHM_AT_NX4 * (4 / nx) ** 0.95 / (BETA + 1)
    transconductance = gm / (1 + gm * degeneration)
    load = rppd_ohm(sizes["load"]["width"], sizes["load"]["length"], corner)
    return transconductance * load * 50 / (load + 50)


def decibels(ratio):
    return 20 * math.log10(ratio)
