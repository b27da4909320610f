"""The first sizing: the equations of the design document, section First sizes, from the characterisation and the limits."""

import cmath
import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np

from . import CELL, characterise, hand, kit, sizes as sizes_module
from .errors import IlisizeError

OUT = Path(f"sizes/{CELL}.toml")
TABLE = characterise.TABLE
LIMITS = kit.LIMITS
GENERATOR = "ilisize size"
CARRIER_HZ = 60e9
THERMAL_V = hand.THERMAL_VOLTAGE
NEPER_DB = 20 / math.log(10)
BOLTZMANN_V_PER_K = 8.617e-5
CHARACTERISED_C = 27
REQUIRED_ROWS = ("peak_gain", "supply_current", "phase_rms", "gain_rms", "control_range", "core_area")

# npn13G2 in the kit's sg13g2_hbt_mod.lib: the value at Nx = 4 and the power of Nx / 4 by which it scales
CARD = {"re": (7.13, -1.0), "rbx": (6.93, -0.95), "rbi": (22.0, -0.95), "cje": (8.418e-15, 0.975),
        "cbeo": (0.8e-15, 0.975), "cbco": (2.36e-15, 1.0), "cjcp": (4.56e-15, 0.8), "is": (4.81e-17, 1.0),
        "ibei": (1.9e-19, 1.0)}
JUNCTION = {"pe": 0.92, "me": 0.12, "ps": 0.46, "ms": 0.23, "nf": 1.018, "nei": 1.066, "ea": 1.056, "xis": 2.3}
# factors of the corner sections of cornerHBT.lib on the card
SECTIONS = {"typ": {"re": 1.0, "rbx": 1.0, "rbi": 1.0, "cje": 1.0, "cjcp": 1.0, "is": 1.0, "ibei": 1.0},
            "wcs": {"re": 1.27, "rbx": 1.12, "rbi": 1.12, "cje": 1.17, "cjcp": 1.11, "is": 0.74, "ibei": 1.33},
            "bcs": {"re": 0.73, "rbx": 0.88, "rbi": 0.88, "cje": 0.83, "cjcp": 0.89, "is": 1.26, "ibei": 0.67}}
VCE_MAX_V = 1.6
VALID_A_PER_EMITTER = characterise.VALID_MA_PER_EMITTER * 1e-3
EMITTER_UM2 = characterise.EMITTER_UM2

# local variation in the kit's mismatch libraries, one draw per instance
AREA_SPREAD = 0.1
NMOS_VT_V_UM = 3.9e-3
NMOS_BETA_UM = 0.005
NMOS_WIDTH_UM = 4e-3
NMOS_LENGTH_UM = 2e-3
RPPD_SHEET_UM = 0.015
RPPD_EDGE_UM = 0.01

# SG13G2 Process Specification: rppd (section 2.8), MIM capacitor (section 2.12), thin gate oxide (section 1)
RPPD_A_PER_UM = 1.2e-3
MIM_F_PER_UM2 = 1.5e-15
MIM_F_PER_UM = 40e-18
LV_RATED_V = 1.2


@dataclasses.dataclass(frozen=True)
class DacUnit:
    gate_v: float
    mirror: float
    gm_over_id: float
    saturation_v: float
    switch_v: float
    length_sensitivity: float


# benches/dac_unit.sp, a 2 um by 0.5 um unit at 25 uA/um from a diode of four units, by MOS section. mirror is the
# unit current over its share of the diode current, switch_v the drop across its 2 um by 0.13 um switch, and
# length_sensitivity the relative fall of the current over a relative rise of the length.
UNIT_DENSITY_A_PER_UM = 25e-6
UNIT_LENGTH_UM = 0.5
DAC_UNIT = {"tt": DacUnit(0.5641, 0.9807, 6.746, 0.2516, 0.2118, 0.444),
            "ss": DacUnit(0.6172, 0.9544, 6.677, 0.2514, 0.2522, 0.407),
            "ff": DacUnit(0.5131, 1.0082, 6.796, 0.2508, 0.1694, 0.486)}

# design choices, each with its reason in the design document
SUPPLY_SHARE = 0.75
WIRING_F = 37e-15
CLEARANCE_SPARE_V = 0.05
PAIR_FORWARD_V = 0.1
DAC_MARGIN_V = 0.1
DEGENERATION = 1.0
REFERENCE_UNITS = 4
SIGN_UNITS = 2
SIGN_SWING_V = 0.4
SIGN_OFF_FRACTION = 1e-4
HOT_C = 125
FOLLOWER_RATIO = 10
LOGIC_THRESHOLD_V = 0.9
BIAS_SAG_V = 0.02
# share of the router's thin limit that the divider may use, so that the rounding of its lengths stays under it
THIN_SHARE = 0.97
SOURCE_OHM = 50.0
BASE_LOSS_DB = 0.2
SUPPLY_DECOUPLING_OHM = 1.0
BIAS_DECOUPLING_RATIO = 100
SUPPLY_CAPACITOR_UM = 20.0
QUANTISATION_SHARE = 0.25
DAC_MATCHING_SHARE = 0.25
SPREAD_SIGMAS = 3
KEEPER_A = 1e-6
LENGTH_STEP_UM = 0.1
LOAD_LENGTH_STEP_UM = 0.01
WIDTH_STEP_UM = 0.1
LOAD_WIDTH_STEP_UM = 0.5
REFERENCE_WIDTH_UM = 1.0
DIVIDER_WIDTH_UM = 1.0
NARROW_WIDTH_UM = 0.5
# sizes carried from the design document, section Circuit, which the equations here do not set
SWITCH_LENGTH_UM = 0.13
SEGMENT_UNITS = 2
KEEPER = {"keeper_width": 0.3, "keeper_length": 2.0}
SIGN_DRIVER = {"pair_width": 10.0, "pair_length": 0.13, "cascode_width": 6.0, "cascode_length": 0.45, "follower_nx": 1}
DAC_BITS = range(1, 11)
LOAD_NAMES = ("outp", "outn")


def fail(message):
    raise IlisizeError(f"{message}; no sizes were written")


def least(values, key=None):
    """The least of values, by key; an empty list is an error, never a default."""
    values = list(values)
    if not values:
        raise IlisizeError("there is nothing to take the least of")
    return min(values, key=key)


def greatest(values, key=None):
    values = list(values)
    if not values:
        raise IlisizeError("there is nothing to take the greatest of")
    return max(values, key=key)


def snap_up(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 6)


def snap_down(value, step):
    return round(math.floor(round(value / step, 6)) * step, 6)


def snap(value, step):
    return round(round(value / step) * step, 6)


# characterisation table

class Table:
    """The rows of characterisation/npn13g2.csv by corner, emitter count and collector-emitter voltage."""

    def __init__(self, rows, corners, where="characterisation table"):
        if not rows:
            fail(f"{where} has no rows")
        self.where = where
        self.curves = {}
        for row in rows:
            self.curves.setdefault((row["corner"], row["nx"], row["vce_v"]), []).append(row)
        for key in self.curves:
            self.curves[key].sort(key=lambda row: row["ic_ma"])
        self.voltages = sorted({key[2] for key in self.curves})
        for corner in corners:
            sizes = sorted({nx for (name, nx, _) in self.curves if name == corner})
            if not sizes:
                fail(f"{where} has no rows of corner {corner}")
            for nx in sizes:
                for voltage in self.voltages:
                    if len(self.curves.get((corner, nx, voltage), ())) < 2:
                        fail(f"{where} has fewer than two rows of {corner} at Nx = {nx} and {voltage:g} V")
        self.corners = list(corners)
        try:
            self.peaks = characterise.peaks(rows)
        except IlisizeError as error:
            fail(f"{where}: {error}")

    def sizes(self, corner):
        return sorted({nx for (name, nx, _) in self.curves if name == corner})

    def nearest(self, corner, nx):
        """The swept emitter count nearest nx, the greater of two as near."""
        return least(self.sizes(corner), key=lambda count: (abs(count - nx), -count))

    def _at(self, key, corner, nx, vce, current):
        found = []
        for voltage in self.voltages:
            curve = self.curves[(corner, nx, voltage)]
            currents = np.log([row["ic_ma"] * 1e-3 for row in curve])
            point = math.log(current)
            if key == "vbe_v":
                # below or above the sweep VBE follows the diode law of the card
                if point < currents[0] or point > currents[-1]:
                    end = curve[0] if point < currents[0] else curve[-1]
                    edge = currents[0] if point < currents[0] else currents[-1]
                    found.append(end["vbe_v"] + JUNCTION["nf"] * THERMAL_V * (point - edge))
                    continue
            elif not currents[0] - 1e-9 <= point <= currents[-1] + 1e-9:
                fail(f"{current * 1e3:.4g} mA at Nx = {nx} lies outside the {self.where} sweep of {corner}, "
                     f"{curve[0]['ic_ma']:.4g} to {curve[-1]['ic_ma']:.4g} mA")
            found.append(float(np.interp(point, currents, [row[key] for row in curve])))
        if len(found) == 1:
            return found[0]
        # between the two swept voltages linearly, and held at the nearer one outside them
        low, high = self.voltages[0], self.voltages[-1]
        share = min(max((vce - low) / (high - low), 0.0), 1.0)
        return found[0] * (1 - share) + found[-1] * share

    def figure(self, key, corner, nx, vce, current):
        """A figure of the table at a collector current. An emitter count that was not swept takes the figures of the
        nearest swept count at the same current density, scaled by the ratio of the counts."""
        nearest = self.nearest(corner, nx)
        value = self._at(key, corner, nearest, vce, current * nearest / nx)
        return value if key == "vbe_v" else value * nx / nearest

    def peak_density(self):
        """The least current density of peak fT over every corner, size and voltage, in A/um2."""
        return least(entry["ft_j_ma_um2"] for entry in self.peaks if entry["corner"] in self.corners) * 1e-3


def read_table(path):
    try:
        rows = characterise.read_table(path)
    except IlisizeError as error:
        fail(str(error))
    return rows


# limits

@dataclasses.dataclass
class Limits:
    rows: dict
    corners: dict


def read_limits(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        fail(f"limits file {path} can't be read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        fail(f"limits file {path} is not valid TOML: {error}")
    try:
        corners = kit.corners(path)
    except IlisizeError as error:
        fail(str(error))
    rows = {}
    for entry in table.get("spec", []):
        if entry.get("stretch") or "at" in entry:
            continue
        rows[entry["name"]] = entry
    missing = [name for name in REQUIRED_ROWS if name not in rows]
    if missing:
        fail(f"limits file {path} has no row {', '.join(missing)}")
    for name in REQUIRED_ROWS:
        for bound in ("min", "max"):
            value = rows[name].get(bound)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
                fail(f"limits file {path}: {bound} of row {name} is not a number")
        if "min" not in rows[name] and "max" not in rows[name]:
            fail(f"limits file {path}: row {name} has no limit")
    for name, corner in corners.items():
        if corner["temp"] != CHARACTERISED_C:
            fail(f"corner {name} is at {corner['temp']} C, and the characterisation is at {CHARACTERISED_C} C only")
        if corner["hbt"] not in SECTIONS or corner["res"] not in hand.RPPD_SHEET or corner["process"] not in DAC_UNIT:
            fail(f"corner {name} names a model section that the sizing has no values for")
    return Limits({name: rows[name] for name in REQUIRED_ROWS}, corners)


# devices

def card(name, nx, section="typ"):
    value, power = CARD[name]
    return value * (nx / 4) ** power * SECTIONS[section].get(name, 1.0)


def junction(zero_bias, voltage, built_in, grading):
    """Depletion capacitance at a voltage across the junction, forward positive, held below the built-in voltage."""
    return zero_bias * (1 - min(voltage, 0.8 * built_in) / built_in) ** -grading


def current_gain(vbe, section="typ"):
    """Collector over base current from the card's forward and base-emitter saturation currents."""
    ratio = CARD["is"][0] * SECTIONS[section]["is"] / (CARD["ibei"][0] * SECTIONS[section]["ibei"])
    return ratio * math.exp(vbe / THERMAL_V * (1 / JUNCTION["nf"] - 1 / JUNCTION["nei"]))


def vbe_change_per_k(vbe):
    """The change of VBE with temperature at a fixed current, from the card's activation energy and IS exponent."""
    kelvin = CHARACTERISED_C + 273.15
    return (vbe - JUNCTION["ea"]) / kelvin - JUNCTION["xis"] * BOLTZMANN_V_PER_K


@dataclasses.dataclass
class Hbt:
    """The hybrid-pi of one npn13G2: gm and the base-emitter and base-collector capacitances at the internal base, the
    overlap capacitances at the terminals, re and rb = rbx + rbi, and the collector-substrate junction in series with
    the subcircuit's substrate network."""
    gm: float
    beta: float
    cbe: float
    cbc: float
    cbeo: float
    cbco: float
    re: float
    rb: float
    ccs: float
    rsub: float
    csub: float


def _passive(nx, section, area, collector_v):
    return {"re": card("re", nx, section) / area, "rb": (card("rbx", nx, section) + card("rbi", nx, section)) / area,
            "ccs": junction(card("cjcp", nx, section), -collector_v, JUNCTION["ps"], JUNCTION["ms"]) * area,
            "rsub": 300 + 100 * nx, "csub": 23e-15 - 1.5e-15 * nx}


def conducting(table, corner, section, nx, vce, current, collector_v, area=1.0):
    """A conducting npn13G2. The kit's area factor scales every current and capacitance by the area and every
    resistance by its inverse, so a device of area a at current I is a times the drawn device at I / a."""
    drawn = current / area
    gm = area * table.figure("gm_ms", corner, nx, vce, drawn) * 1e-3
    cbe = area * table.figure("cbe_ff", corner, nx, vce, drawn) * 1e-15
    cbc = area * table.figure("cbc_ff", corner, nx, vce, drawn) * 1e-15
    cbeo, cbco = card("cbeo", nx) * area, card("cbco", nx) * area
    beta = current_gain(table.figure("vbe_v", corner, nx, vce, drawn), section)
    return Hbt(gm, beta, cbe - cbeo, cbc - cbco, cbeo, cbco, **_passive(nx, section, area, collector_v))


def off(table, corner, section, nx, vbe, collector_v, area=1.0):
    """An npn13G2 that carries no current: the base-emitter junction at its voltage and the base-collector capacitance
    of the least current of the table, which is the junction alone."""
    lowest = table.curves[(corner, table.nearest(corner, nx), table.voltages[-1])][0]
    scale = nx / lowest["nx"]
    cbeo, cbco = card("cbeo", nx) * area, card("cbco", nx) * area
    cbe = junction(card("cje", nx, section), vbe, JUNCTION["pe"], JUNCTION["me"]) * area
    cbc = lowest["cbc_ff"] * 1e-15 * scale * area - cbco
    return Hbt(0.0, 1e9, cbe, cbc, cbeo, cbco, **_passive(nx, section, area, collector_v))


# small-signal network

class Network:
    """Nodal admittances and transconductances, solved with some nodes held at given voltages."""

    def __init__(self):
        self.nodes = {"0": None}
        self.entries = []

    def _index(self, node):
        if node not in self.nodes:
            self.nodes[node] = len(self.nodes) - 1
        return self.nodes[node]

    def admittance(self, one, two, value):
        self.entries.append((self._index(one), self._index(two), None, None, value))

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """A current gm (v(control_plus) - v(control_minus)) from out_from to out_to through the source."""
        self.entries.append((self._index(out_from), self._index(out_to), self._index(control_plus),
                             self._index(control_minus), value))

    def hbt(self, name, collector, base, emitter, device, frequency):
        omega = 2 * math.pi * frequency
        inner_base, inner_emitter, substrate = f"{name}.b", f"{name}.e", f"{name}.s"
        self.admittance(base, inner_base, 1 / device.rb)
        self.admittance(emitter, inner_emitter, 1 / device.re)
        self.admittance(inner_base, inner_emitter, device.gm / device.beta + 1j * omega * device.cbe)
        self.admittance(inner_base, collector, 1j * omega * device.cbc)
        self.admittance(base, emitter, 1j * omega * device.cbeo)
        self.admittance(base, collector, 1j * omega * device.cbco)
        self.transconductance(collector, inner_emitter, inner_base, inner_emitter, device.gm)
        self.admittance(collector, substrate, 1j * omega * device.ccs)
        self.admittance(substrate, "0", 1 / device.rsub + 1j * omega * device.csub)

    def solve(self, held):
        count = len(self.nodes) - 1
        matrix = np.zeros((count, count), complex)
        right = np.zeros(count, complex)

        def add(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for one, two, plus, minus, value in self.entries:
            if plus is None:
                add(one, one, value), add(two, two, value), add(one, two, -value), add(two, one, -value)
            else:
                add(one, plus, value), add(one, minus, -value), add(two, plus, -value), add(two, minus, value)
        for node, voltage in held.items():
            row = self.nodes[node]
            matrix[row, :] = 0
            matrix[row, row] = 1
            right[row] = voltage
        try:
            voltages = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError:
            raise IlisizeError("the small-signal network of the VGA is singular") from None
        return {node: (0j if index is None else voltages[index]) for node, index in self.nodes.items()}


# currents and voltages from the sizes

def unit_current(sizes, corner, path="i"):
    """The LSB current: the diode's share of the reference current, (VDD - VGS) over the reference resistor, times
    the unit's mirror ratio from benches/dac_unit.sp."""
    reference, unit = sizes["reference"], DAC_UNIT[corner["process"]]
    resistor = hand.rppd_ohm(reference["width"], reference["length"], corner["res"])
    return unit.mirror * (corner["vdd"] - unit.gate_v) / resistor * sizes["dac"]["unit_width"][path] / reference["diode_width"]


def reference_current(sizes, corner):
    reference = sizes["reference"]
    return (corner["vdd"] - DAC_UNIT[corner["process"]].gate_v) / hand.rppd_ohm(reference["width"], reference["length"],
                                                                              corner["res"])


def sign_current(sizes, corner):
    return reference_current(sizes, corner) * sizes["sign"]["tail_width"] / sizes["reference"]["diode_width"]


def diagonal_code(bits):
    """The code of both DACs in the 45 degree states, which draw the most current."""
    return round((2**bits - 1) * math.cos(math.pi / 4))


def stack(sizes, table, corner_name, corner, code_i, code_q):
    """Node voltages of the cell with the two DACs at their codes and both signs positive. Each output takes half of
    each tail. Each VBE is the table's at its current; the keeper adds about 1 uA to each tail."""
    res, section, unit = corner["res"], corner["hbt"], DAC_UNIT[corner["process"]]
    vdd = corner["vdd"]
    pair_nx, quad_nx, sign = sizes["input_pair"]["nx"], sizes["quad"]["nx"], sizes["sign"]
    tails = {path: unit_current(sizes, corner, path) * code + KEEPER_A for path, code in (("i", code_i), ("q", code_q))}
    load = hand.rppd_ohm(sizes["load"]["width"], sizes["load"]["length"], res)
    output = vdd - load * (tails["i"] + tails["q"]) / 2
    pulldown = hand.rppd_ohm(sign["pulldown_width"], sign["pulldown_length"], res)
    swing = sign_current(sizes, corner) * hand.rppd_ohm(sign["load_width"], sign["load_length"], res)
    bias = hand.divider(sizes, res)
    divider = [hand.rppd_ohm(sizes["bias"][f"{name}_width"], sizes["bias"][f"{name}_length"], res)
               for name in ("top", "middle", "bottom")]
    thevenin = divider[0] * (divider[1] + divider[2]) / sum(divider)
    base_resistor = hand.rppd_ohm(sizes["bias"]["base_width"], sizes["bias"]["base_length"], res)
    levels = {"output_v": output}
    # first guesses, and two passes settle the voltages at which the VBEs are read
    quad_vce, pair_vce, sign_high = 1.0, 0.9, vdd - hand.VBE_FOLLOWER_V
    for _ in range(2):
        quad_vbe = {path: table.figure("vbe_v", corner_name, quad_nx, quad_vce, tails[path] / 2) for path in tails}
        quad_base_current = sum(tails[path] / 2 / current_gain(quad_vbe[path], section) for path in tails)
        follower = sign_high / pulldown + quad_base_current
        sign_high = vdd - table.figure("vbe_v", corner_name, sign["follower_nx"], vdd - sign_high, follower)
        pair_vbe = {path: table.figure("vbe_v", corner_name, pair_nx, pair_vce, tails[path] / 2) for path in tails}
        pair_base = {path: tails[path] / 2 / current_gain(pair_vbe[path], section) for path in tails}
        bias_v = bias["bias_v"] - thevenin * 2 * sum(pair_base.values())
        for path in tails:
            levels[f"collector_{path}_v"] = sign_high - quad_vbe[path]
            levels[f"tail_{path}_v"] = bias_v - pair_base[path] * base_resistor - pair_vbe[path]
        quad_vce = output - levels["collector_i_v"]
        pair_vce = levels["collector_i_v"] - levels["tail_i_v"]
    for path in tails:
        # the switch drop of benches/dac_unit.sp, in proportion to the unit's current
        levels[f"dac_{path}_v"] = levels[f"tail_{path}_v"] - unit.switch_v * unit_current(sizes, corner, path) / (
            UNIT_DENSITY_A_PER_UM * sizes["dac"]["unit_width"][path] * unit.mirror)
    levels.update({"sign_high_v": sign_high, "sign_low_v": sign_high - swing, "bias_v": bias_v, "logic_v": bias["logic_v"]})
    return levels


def supply_current(sizes, corner, code):
    """Current from VDD with both DACs at one code: two tails, the reference, the divider, two sign-driver tails and
    four followers."""
    res = corner["res"]
    sign = sizes["sign"]
    tails = (unit_current(sizes, corner, "i") + unit_current(sizes, corner, "q")) * code + 2 * KEEPER_A
    pulldown = hand.rppd_ohm(sign["pulldown_width"], sign["pulldown_length"], res)
    swing = sign_current(sizes, corner) * hand.rppd_ohm(sign["load_width"], sign["load_length"], res)
    high = corner["vdd"] - hand.VBE_FOLLOWER_V
    followers = 2 * (high + high - swing) / pulldown
    return (tails + reference_current(sizes, corner) + hand.divider(sizes, res)["current"] + 2 * sign_current(sizes, corner)
            + followers)


# gain

def vga_gain(sizes, table, corner_name, corner, code, frequency=CARRIER_HZ, wiring=0.0, deviations=None):
    """The differential gain of the I VGA at one code with the Q DAC at zero, into the bench's 50 ohm and 20 fF behind
    DC blocks, from the hybrid-pi of every HBT of both VGAs. deviations scales the area of a named device
    (pair_p, pair_n, quad_1 to quad_4, other_quad_1 to other_quad_4, other_pair_p, other_pair_n), the tail current
    (tail) and each load resistor (load_outp, load_outn)."""
    deviations = deviations or {}
    section = corner["hbt"]
    pair_nx, quad_nx = sizes["input_pair"]["nx"], sizes["quad"]["nx"]
    levels = stack(sizes, table, corner_name, corner, code, 0)
    tail = (unit_current(sizes, corner) * code + KEEPER_A) * deviations.get("tail", 1.0)
    pair_vce = levels["collector_i_v"] - levels["tail_i_v"]
    quad_vce = levels["output_v"] - levels["collector_i_v"]
    network = Network()
    areas = {name: deviations.get(name, 1.0) for name in ("pair_p", "pair_n")}
    total = sum(areas.values())
    # the emitters share the tail in proportion to their areas
    for side, node, collector in (("p", "inp", "xp"), ("n", "inn", "xn")):
        area = areas[f"pair_{side}"]
        device = conducting(table, corner_name, section, pair_nx, pair_vce, tail * area / total, levels["collector_i_v"], area)
        network.hbt(f"pair_{side}", collector, node, "tail", device, frequency)
    # a positive sign sends the INxP collector current to OUTN, through quad 1, and the INxN one to OUTP, through quad 3
    quad_low_vbe = levels["sign_low_v"] - levels["collector_i_v"]
    for index, collector, emitter, on in ((1, "outn", "xp", True), (2, "outp", "xp", False), (3, "outp", "xn", True),
                                          (4, "outn", "xn", False)):
        area = deviations.get(f"quad_{index}", 1.0)
        share = areas["pair_p" if emitter == "xp" else "pair_n"] / total
        device = (conducting(table, corner_name, section, quad_nx, quad_vce, tail * share, levels["output_v"], area) if on
                  else off(table, corner_name, section, quad_nx, quad_low_vbe, levels["output_v"], area))
        network.hbt(f"quad_{index}", collector, "0", emitter, device, frequency)
    # the Q VGA at code zero: its devices carry only the keeper current, and load the outputs
    other_collector = levels["collector_q_v"]
    for side, collector in (("p", "other_xp"), ("n", "other_xn")):
        device = off(table, corner_name, section, pair_nx, levels["bias_v"] - levels["tail_q_v"], other_collector,
                     deviations.get(f"other_pair_{side}", 1.0))
        network.hbt(f"other_pair_{side}", collector, "0", "other_tail", device, frequency)
    network.admittance("other_tail", "0", 1e-9)
    for index, collector, emitter, base_v in ((1, "outn", "other_xp", levels["sign_high_v"]),
                                              (2, "outp", "other_xp", levels["sign_low_v"]),
                                              (3, "outp", "other_xn", levels["sign_high_v"]),
                                              (4, "outn", "other_xn", levels["sign_low_v"])):
        device = off(table, corner_name, section, quad_nx, base_v - other_collector, levels["output_v"],
                     deviations.get(f"other_quad_{index}", 1.0))
        network.hbt(f"other_quad_{index}", collector, "0", emitter, device, frequency)
    omega = 2 * math.pi * frequency
    resistance = hand.rppd_ohm(sizes["load"]["width"], sizes["load"]["length"], corner["res"])
    for name in LOAD_NAMES:
        network.admittance(name, "0", 1 / (resistance * deviations.get(f"load_{name}", 1.0)) + 1 / 50
                           + 1j * omega * (20e-15 + wiring))
    voltages = network.solve({"inp": 0.5, "inn": -0.5})
    return voltages["outp"] - voltages["outn"]


def low_frequency_transconductance(gm, re, rb, beta):
    """Gm = gm / (1 + gm (re + rb / (beta + 1))), the degenerated transconductance of one input device."""
    return gm / (1 + gm * (re + rb / (beta + 1)))


def decibels(gain):
    return 20 * math.log10(abs(gain))


def degrees(gain):
    return math.degrees(cmath.phase(gain))


# matching

def mos_spread(width, length, unit):
    """Relative current spread of one sg13_lv_nmos instance in saturation: Pelgrom terms of VT and beta over its area,
    and the kit's absolute width and length spreads, the length through the current's sensitivity to it."""
    area = width * length
    return math.sqrt((unit.gm_over_id * NMOS_VT_V_UM) ** 2 / area + NMOS_BETA_UM**2 / area + (NMOS_WIDTH_UM / width) ** 2
                     + (unit.length_sensitivity * NMOS_LENGTH_UM / length) ** 2)


def rppd_spread(width, length):
    """Relative spread of one rppd body from the kit's sheet, width and length terms."""
    return math.sqrt((RPPD_SHEET_UM / math.sqrt(width * length)) ** 2 + (RPPD_EDGE_UM / math.sqrt(length) / width) ** 2
                     + (RPPD_EDGE_UM / math.sqrt(width) / length) ** 2)


def dac_spread(sizes, code, path="i"):
    """Relative spread of one DAC's current at a code. Each bit is one instance of 2^b units, so its spread falls as
    the square root of its area, and the bits add in quadrature by their currents."""
    dac = sizes["dac"]
    unit = DAC_UNIT["tt"]
    width, length = dac["unit_width"][path], dac["unit_length"]
    variance = sum((2**bit * mos_spread(width * 2**bit, length, unit)) ** 2
                   for bit in range(dac["bits"]) if code >> bit & 1)
    return math.sqrt(variance) / code


def reference_spread(sizes):
    """Relative spread of the unit current that both DACs share: the diode against the sources, and the resistor."""
    reference = sizes["reference"]
    diode = mos_spread(reference["diode_width"], sizes["dac"]["unit_length"], DAC_UNIT["tt"])
    return math.hypot(diode, rppd_spread(reference["width"], reference["length"]))


def spread_sources(sizes):
    """Each source of mismatch of one VGA with its one-sigma relative deviation: the area of every HBT that the VGA's
    gain sees, its tail current and the two loads."""
    sources = {name: AREA_SPREAD for name in ("pair_p", "pair_n", "quad_1", "quad_2", "quad_3", "quad_4", "other_pair_p",
                                              "other_pair_n", "other_quad_1", "other_quad_2", "other_quad_3",
                                              "other_quad_4")}
    load = rppd_spread(sizes["load"]["width"], sizes["load"]["length"])
    sources.update({f"load_{name}": load for name in LOAD_NAMES})
    return sources


@dataclasses.dataclass
class Spread:
    code: int
    gain_db: float
    phase_deg: float
    # each source's effect at one sigma, as (dB, deg)
    parts: dict


def spread(sizes, table, code, corner_name="tt", corner=None):
    """The spread of one VGA's gain at 60 GHz: each source of mismatch moved by one sigma either way in the small-signal
    network, its half-difference taken as its part, and the parts added in quadrature (first order)."""
    corner = corner or kit.corners()[corner_name]
    sources = spread_sources(sizes)
    sources["dac"] = dac_spread(sizes, code)
    sources["reference"] = reference_spread(sizes)
    parts = {}
    for name, sigma in sources.items():
        key = "tail" if name in ("dac", "reference") else name
        high = vga_gain(sizes, table, corner_name, corner, code, deviations={key: 1 + sigma})
        low = vga_gain(sizes, table, corner_name, corner, code, deviations={key: 1 - sigma})
        parts[name] = ((decibels(high) - decibels(low)) / 2, math.degrees(cmath.phase(high / low)) / 2)
    return Spread(code, math.sqrt(sum(part[0] ** 2 for part in parts.values())),
                  math.sqrt(sum(part[1] ** 2 for part in parts.values())), parts)


def difference_spread(found):
    """The spread of the Q VGA's gain against the I VGA's, in neper and radians, from one VGA's parts. The reference
    and the loads move both alike and cancel. A VGA's own devices count once for each VGA, and each quad counts by
    the difference of what it does to its own VGA and to the other, with which it shares the outputs."""
    magnitude = phase = 0.0
    parts = {name: (value[0] / NEPER_DB, math.radians(value[1])) for name, value in found.parts.items()}
    magnitude += 2 * parts["dac"][0] ** 2
    phase += 2 * parts["dac"][1] ** 2
    pairs = [(f"pair_{side}", f"other_pair_{side}") for side in "pn"]
    for own, other in pairs + [(f"quad_{index}", f"other_quad_{index}") for index in range(1, 5)]:
        magnitude += 2 * (parts[own][0] - parts[other][0]) ** 2
        phase += 2 * (parts[own][1] - parts[other][1]) ** 2
    return math.sqrt(magnitude), math.sqrt(phase)


def state_errors(magnitude, phase):
    """The expected RMS phase (deg) and gain (dB) error over the 16 phase states from a spread of the Q VGA against the
    I VGA. State k at angle t moves by dphase sin^2 t + dgain sin t cos t in phase, and by dgain (sin^2 t - 1/2)
    - dphase sin t cos t in level about the mean, so the mean squares over the 16 states are 3/8 and 1/8 of
    dphase^2 and 1/8 of dgain^2."""
    return (math.degrees(math.sqrt(3 / 8 * phase**2 + 1 / 8 * magnitude**2)),
            NEPER_DB * math.sqrt(1 / 8 * (magnitude**2 + phase**2)))


def dac_matching(found):
    """The expected RMS phase (deg) and gain (dB) error over the 16 phase states from the two DACs alone, which differ
    by the square root of 2 times the spread of one."""
    magnitude, phase = found.parts["dac"]
    return state_errors(math.sqrt(2) * magnitude / NEPER_DB, math.radians(math.sqrt(2) * phase))


def quantisation(bits, amplitude):
    """RMS phase (deg) and gain (dB) error of a vector of relative size amplitude rounded to the DAC's grid: the part of
    the rounding error across the vector, 1/sqrt(12) LSB, over its length."""
    error = 1 / (math.sqrt(12) * amplitude * (2**bits - 1))
    return math.degrees(error), NEPER_DB * error


def least_bits(phase_budget_deg, gain_budget_db, amplitude):
    """The least DAC width whose quantisation error at the bottom of the control range fits both budgets."""
    for bits in DAC_BITS:
        phase, gain = quantisation(bits, amplitude)
        if phase <= phase_budget_deg and gain <= gain_budget_db:
            return bits
    fail(f"no DAC of {DAC_BITS[-1]} bits or fewer keeps the quantisation error at {20 * math.log10(amplitude):.1f} dB "
         f"under {phase_budget_deg:.3g} deg and {gain_budget_db:.3g} dB")


# sizing equations

def rppd_length(resistance, width):
    """The length of an rppd resistor of a width at the typical sheet resistance, less its two heads."""
    heads = 2 * hand.RPPD_END_OHM_M / (width * 1e-6)
    if resistance <= heads:
        fail(f"{resistance:.4g} ohm is below the {heads:.4g} ohm of the heads of a {width:g} um rppd resistor")
    return (resistance - heads) * (width + hand.RPPD_WIDTH_BIAS_UM) / hand.RPPD_SHEET["typ"]


def least_pair_nx(current):
    """The least emitter count at which gm re of one input device at the full-scale current is at most 1 at typical,
    with gm = I / VT. More emitters raise Gm only as far as re falls, and add input capacitance that the ideal drive
    of the benches does not see."""
    for nx in sizes_module.NX_RANGE:
        if current / THERMAL_V * card("re", nx) <= DEGENERATION:
            return nx
    fail(f"no npn13G2 of up to {sizes_module.NX_RANGE[-1]} emitters keeps gm re at or under {DEGENERATION:g} at "
         f"{current * 1e3:.3g} mA")


def least_nx_for_density(current, density):
    """The least emitter count that keeps a current at or under a current density and under 3 mA an emitter."""
    for nx in sizes_module.NX_RANGE:
        if current <= density * nx * EMITTER_UM2 and current < VALID_A_PER_EMITTER * nx:
            return nx
    fail(f"no npn13G2 of up to {sizes_module.NX_RANGE[-1]} emitters carries {current * 1e3:.3g} mA under "
         f"{density * 1e3:.3g} mA/um2")


def decoupling_capacitance(impedance):
    return 1 / (2 * math.pi * CARRIER_HZ * impedance)


def mim(side):
    return side * side * MIM_F_PER_UM2 + 4 * side * MIM_F_PER_UM


def least_square_side(capacitance, step=1.0):
    side = step
    while mim(side) < capacitance:
        side += step
    return side


def placed_area(sizes):
    """The area of the parts whose size the sizes fix outright: every decoupling capacitor and the gates of both DACs
    and the reference diode, in um2."""
    decoupling, dac = sizes["decoupling"], sizes["dac"]
    capacitors = decoupling["supply_count"] * decoupling["supply_side"] ** 2 + 3 * decoupling["bias_side"] ** 2
    gates = ((2 ** dac["bits"] - 1) * (dac["unit_width"]["i"] + dac["unit_width"]["q"])
             + sizes["reference"]["diode_width"]) * dac["unit_length"]
    return capacitors + gates


def supply_limit(limits):
    return limits.rows["supply_current"]["max"] * 1e-3


@dataclasses.dataclass
class Sizing:
    sizes: dict
    figures: dict
    checks: list
    spreads: dict


def _sizes(bits, unit_width, pair_nx, quad_nx, load, reference_length, divider, base_length, sign, decoupling):
    return {
        "input_pair": {"nx": pair_nx},
        "quad": {"nx": quad_nx},
        "load": load,
        "dac": {"bits": bits, "unit_length": UNIT_LENGTH_UM, "segment_units": SEGMENT_UNITS, "switch_width": unit_width,
                "switch_length": SWITCH_LENGTH_UM, **KEEPER, "unit_width": {"i": unit_width, "q": unit_width}},
        "reference": {"diode_width": round(REFERENCE_UNITS * unit_width, 6), "diode_fingers": REFERENCE_UNITS,
                      "width": REFERENCE_WIDTH_UM, "length": reference_length},
        "bias": {**divider, "base_width": NARROW_WIDTH_UM, "base_length": base_length},
        "sign": sign,
        "decoupling": decoupling,
    }


def size(table_rows, limits, table_name="characterisation table"):
    """The first sizes from the characterisation rows and the limits, with the figures that set them and the checks
    that they pass. Nothing is written here."""
    corners = limits.corners
    table = Table(table_rows, corners, table_name)
    typical = corners["tt"]
    vdd = typical["vdd"]
    unit = DAC_UNIT[typical["process"]]

    # DAC width from the quantisation at the bottom of the control range
    range_db = limits.rows["control_range"]["min"]
    phase_limit, gain_limit = limits.rows["phase_rms"]["max"], limits.rows["gain_rms"]["max"]
    amplitude = 10 ** (-range_db / 20)
    bits = least_bits(QUANTISATION_SHARE * phase_limit, QUANTISATION_SHARE * gain_limit, amplitude)
    diagonal = diagonal_code(bits)

    # Every current of the cell is a multiple of the unit current, the divider and the followers through the base
    # currents that they serve, so the supply at the largest state is nearly proportional to the unit width. It is
    # found for a trial width and scaled to the share of the limit.
    density = table.peak_density()
    target = SUPPLY_SHARE * supply_limit(limits)
    unit_width = 2.0
    for _ in range(6):
        trial = _trial(table, corners, bits, unit_width, density, vdd, unit)
        supply = greatest(supply_current(trial, corner, diagonal) for corner in corners.values())
        unit_width *= target / supply
    unit_width = snap(unit_width, WIDTH_STEP_UM)
    context = f"{SUPPLY_SHARE:.0%} of the supply_current limit of {supply_limit(limits) * 1e3:g} mA"
    if unit_width <= 0:
        fail(f"{context} leaves no DAC unit")
    full_scale = unit.mirror * UNIT_DENSITY_A_PER_UM * unit_width * (2**bits - 1)
    try:
        return _size(table, limits, bits, unit_width, density)
    except IlisizeError as error:
        raise IlisizeError(f"with the full scale of {full_scale * 1e3:.3g} mA that {context} sets: {error}") from None


def _size(table, limits, bits, unit_width, density):
    corners = limits.corners
    typical = corners["tt"]
    vdd = typical["vdd"]
    unit = DAC_UNIT[typical["process"]]
    phase_limit, gain_limit = limits.rows["phase_rms"]["max"], limits.rows["gain_rms"]["max"]
    amplitude = 10 ** (-limits.rows["control_range"]["min"] / 20)
    low_code = round((2**bits - 1) * amplitude)
    diagonal = diagonal_code(bits)

    sizes = sizes_module.check(_trial(table, corners, bits, unit_width, density, vdd, unit), "first sizes")
    found_low = spread(sizes, table, low_code, "tt", typical)
    found_full = spread(sizes, table, 2**bits - 1, "tt", typical)
    top = stack(sizes, table, "tt", typical, 2**bits - 1, 0)
    pair = conducting(table, "tt", typical["hbt"], sizes["input_pair"]["nx"], top["collector_i_v"] - top["tail_i_v"],
                      unit_current(sizes, typical) * (2**bits - 1) / 2, top["collector_i_v"])
    figures = {"gm_ms": pair.gm * 1e3, "gm_re": pair.gm * pair.re,
               "transconductance_ms": low_frequency_transconductance(pair.gm, pair.re, pair.rb, pair.beta) * 1e3,
               "load_ohm": hand.rppd_ohm(sizes["load"]["width"], sizes["load"]["length"]),
               "bits": bits, "low_code": low_code, "diagonal_code": diagonal, "peak_ft_density_ma_um2": density * 1e3,
               "unit_current_ua": unit_current(sizes, typical) * 1e6,
               "full_scale_ma": unit_current(sizes, typical) * (2**bits - 1) * 1e3,
               "quantisation": quantisation(bits, amplitude), "dac_matching": dac_matching(found_low)}
    checks = []
    gains = {}
    for name, corner in corners.items():
        gain = vga_gain(sizes, table, name, corner, 2**bits - 1)
        wired = vga_gain(sizes, table, name, corner, 2**bits - 1, wiring=WIRING_F)
        gains[name] = (decibels(gain), degrees(gain), decibels(wired))
        checks += headroom(sizes, table, name, corner, bits, diagonal)
    figures["gains"] = gains
    worst_name, worst = least(gains.items(), key=lambda item: item[1][2])
    margin = worst[2] - SPREAD_SIGMAS * found_full.gain_db
    limit = limits.rows["peak_gain"]["min"]
    checks.append(Check("peak_gain", worst_name, margin, limit, "dB", "at least",
                        f"least gain at 60 GHz of one VGA at full scale with {WIRING_F * 1e15:g} fF of wiring on each "
                        f"output, less {SPREAD_SIGMAS} sigma of its spread"))
    supplies = {name: supply_current(sizes, corner, diagonal) for name, corner in corners.items()}
    figures["supplies_ma"] = {name: value * 1e3 for name, value in supplies.items()}
    supply_name, supply = greatest(supplies.items(), key=lambda item: item[1])
    checks.append(Check("supply_current", supply_name, supply * 1e3, supply_limit(limits) * 1e3, "mA", "at most",
                        "current from VDD with both DACs at the code of the 45 degree states"))
    checks.append(Check("core_area", "drawn cell", placed_area(sizes), limits.rows["core_area"]["max"], "um2", "at most",
                        "decoupling capacitors and DAC gates alone, a lower bound of the drawn area"))
    for index, (name, limit, unit_name) in enumerate((("phase_rms", phase_limit, "deg"), ("gain_rms", gain_limit, "dB"))):
        checks.append(Check(f"DAC matching, {name}", "tt", SPREAD_SIGMAS * figures["dac_matching"][index],
                            DAC_MATCHING_SHARE * limit, unit_name, "at most",
                            f"{SPREAD_SIGMAS} sigma of the RMS error at code {low_code} from the mismatch of the two DACs, "
                            f"against {DAC_MATCHING_SHARE:.0%} of the limit"))
    magnitude, phase = difference_spread(found_low)
    figures["mismatch"] = state_errors(magnitude, phase)
    checks.append(Check("phase_rms", "tt", figures["mismatch"][0], phase_limit, "deg", "at most",
                        f"expected RMS phase error at code {low_code} from the mismatch of the two VGAs"))
    checks.append(Check("gain_rms", "tt", figures["mismatch"][1], gain_limit, "dB", "at most",
                        f"expected RMS gain error at code {low_code} from the mismatch of the two VGAs"))
    missed = [check for check in checks if not check.met]
    if missed:
        fail("no size meets the limits: " + "; ".join(check.describe() for check in missed))
    return Sizing(sizes, figures, checks, {"full": found_full, "low": found_low})


def thin_divider_current():
    """The most current at tt that the divider may draw so that its branch of VDD stays within the router's thin limit
    at the lowest rppd sheet resistance, with the layout's margin. A wider branch needs a path three tracks wide into
    the bias block, which the router could not find in 19 of the first 25 trials of a study of the sizes of commit
    3b20ed3."""
    from . import layout
    rise = hand.RPPD_SHEET["typ"] / min(hand.RPPD_SHEET.values())
    return THIN_SHARE * layout.thin_current() * 1e-3 / (layout.MARGIN * rise)


def current_rise(corner, typical):
    """How much more every current from the reference carries at a corner than at typical: the reference resistor,
    the diode's gate voltage and the unit's mirror ratio."""
    unit, nominal = DAC_UNIT[corner["process"]], DAC_UNIT[typical["process"]]
    return ((corner["vdd"] - unit.gate_v) / (typical["vdd"] - nominal.gate_v) * unit.mirror / nominal.mirror
            * hand.RPPD_SHEET[typical["res"]] / hand.RPPD_SHEET[corner["res"]])


def quad_clearance(follower_vbe):
    """The output sits this far above the conducting quad's base at the largest state at 27 C: the fall of the
    follower's VBE up to 125 C, which raises the quad's base, and a spare."""
    return -vbe_change_per_k(follower_vbe) * (HOT_C - CHARACTERISED_C) + CLEARANCE_SPARE_V


def _trial(table, corners, bits, unit_width, density, vdd, unit):
    """The sizes that follow from a DAC unit: emitter counts, loads, reference, bias network, sign driver and
    decoupling."""
    full = 2**bits - 1
    diode_share = UNIT_DENSITY_A_PER_UM * unit_width
    unit_current_tt = unit.mirror * diode_share
    reference_current_tt = REFERENCE_UNITS * diode_share
    pair_current = full * unit_current_tt / 2
    rise = greatest(current_rise(corner, corners["tt"]) for corner in corners.values())
    pair_nx = max(least_pair_nx(pair_current), least_nx_for_density(pair_current * rise, density))
    quad_nx = least_nx_for_density(pair_current * rise, density)

    # follower
    follower_nx = SIGN_DRIVER["follower_nx"]
    quad_vbe = table.figure("vbe_v", "tt", quad_nx, 1.0, pair_current)
    follower = FOLLOWER_RATIO * 2 * pair_current / current_gain(quad_vbe)
    follower_vbe = table.figure("vbe_v", "tt", follower_nx, 0.8, follower)
    sign_high = vdd - follower_vbe
    pulldown = snap(rppd_length(sign_high / follower, NARROW_WIDTH_UM), LENGTH_STEP_UM)

    # load, with half of both tails through it at the largest state
    side = diagonal_code(bits) * unit_current_tt
    load_ohm = (follower_vbe - quad_clearance(follower_vbe)) / side
    load_width = snap_up(side * rise / RPPD_A_PER_UM, LOAD_WIDTH_STEP_UM)
    load = {"width": load_width, "length": snap_down(rppd_length(load_ohm, load_width), LOAD_LENGTH_STEP_UM)}

    # The input bases sit at the collectors of full scale, so the DAC has all the voltage below them. The pair's
    # collector-emitter voltage is then its own VBE.
    collector = sign_high - quad_vbe
    pair_vbe = table.figure("vbe_v", "tt", pair_nx, quad_vbe, pair_current)
    base_current = 2 * diagonal_code(bits) * unit_current_tt / current_gain(pair_vbe)
    thevenin = BIAS_SAG_V / base_current
    divider_current = min((vdd - collector) * collector / (vdd * thevenin), thin_divider_current())
    divider = {}
    for name, resistance in (("top", (vdd - collector) / divider_current),
                             ("middle", (collector - LOGIC_THRESHOLD_V) / divider_current),
                             ("bottom", LOGIC_THRESHOLD_V / divider_current)):
        divider[f"{name}_width"] = DIVIDER_WIDTH_UM
        divider[f"{name}_length"] = snap(rppd_length(resistance, DIVIDER_WIDTH_UM), LENGTH_STEP_UM)
    base_ohm = SOURCE_OHM / (10 ** (BASE_LOSS_DB / 20) - 1)
    base_length = snap_up(rppd_length(base_ohm, NARROW_WIDTH_UM), LENGTH_STEP_UM)

    # reference and sign driver
    reference_length = snap(rppd_length((vdd - unit.gate_v) / reference_current_tt, REFERENCE_WIDTH_UM), LENGTH_STEP_UM)
    sign_current_tt = SIGN_UNITS * diode_share
    sign = {"tail_width": round(SIGN_UNITS * unit_width, 6), "tail_fingers": SIGN_UNITS,
            "pair_width": SIGN_DRIVER["pair_width"], "pair_length": SIGN_DRIVER["pair_length"],
            "cascode_width": SIGN_DRIVER["cascode_width"], "cascode_length": SIGN_DRIVER["cascode_length"],
            "load_width": NARROW_WIDTH_UM,
            "load_length": snap(rppd_length(SIGN_SWING_V / sign_current_tt, NARROW_WIDTH_UM), LENGTH_STEP_UM),
            "follower_nx": follower_nx, "pulldown_width": NARROW_WIDTH_UM, "pulldown_length": pulldown}

    # decoupling
    supply_capacitor = mim(SUPPLY_CAPACITOR_UM)
    decoupling = {"supply_count": math.ceil(decoupling_capacitance(SUPPLY_DECOUPLING_OHM) / supply_capacitor),
                  "supply_side": SUPPLY_CAPACITOR_UM,
                  "bias_side": least_square_side(decoupling_capacitance(base_ohm / BIAS_DECOUPLING_RATIO))}
    return _sizes(bits, unit_width, pair_nx, quad_nx, load, reference_length, divider, base_length, sign,
                  decoupling)


# checks

@dataclasses.dataclass
class Check:
    name: str
    corner: str
    value: float
    limit: float
    unit: str
    sense: str
    about: str

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "at most" else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0

    def describe(self):
        return (f"{self.name} at {self.corner}: {self.value:.4g} {self.unit}, limit {self.sense} {self.limit:g} {self.unit} "
                f"({self.about})")


def headroom(sizes, table, corner_name, corner, bits, diagonal):
    """The voltages across every device of the stack at the largest state and at code 0, against the ratings and the
    clearances of the design."""
    section = corner["hbt"]
    full, empty = stack(sizes, table, corner_name, corner, diagonal, diagonal), stack(sizes, table, corner_name, corner, 0, 0)
    top = stack(sizes, table, corner_name, corner, 2**bits - 1, 0)
    checks = []

    def add(name, value, limit, sense, about, unit="V"):
        checks.append(Check(name, corner_name, value, limit, unit, sense, about))

    follower_vbe = corner["vdd"] - full["sign_high_v"]
    add("quad collector-base", full["output_v"] - full["sign_high_v"] - quad_clearance(follower_vbe) + CLEARANCE_SPARE_V,
        0.0, "at least", f"conducting quad at the largest state, with its base raised by the fall of the follower's VBE "
        f"up to {HOT_C} C")
    add("quad collector-emitter", empty["output_v"] - empty["collector_i_v"], VCE_MAX_V, "at most", "quad at code 0")
    for levels, state in ((top, "full scale"), (empty, "code 0")):
        add("input pair collector-emitter", levels["collector_i_v"] - levels["tail_i_v"], VCE_MAX_V, "at most",
            f"input pair at {state}")
    add("input pair collector-base", top["collector_i_v"] - top["bias_v"], -PAIR_FORWARD_V, "at least",
        "input pair at full scale")
    unit = DAC_UNIT[corner["process"]]
    add("DAC source", top["dac_i_v"] - unit.saturation_v, DAC_MARGIN_V, "at least",
        "drain of the DAC source above its saturation voltage at full scale")
    add("DAC switch", empty["tail_i_v"], LV_RATED_V, "at most", "tail node, the drain of the open switches, at code 0")
    add("follower collector-emitter", corner["vdd"] - full["sign_low_v"], VCE_MAX_V, "at most", "follower on the low side")
    pair_current = unit_current(sizes, corner) * (2**bits - 1) / 2
    for name, nx in (("input pair", sizes["input_pair"]["nx"]), ("quad", sizes["quad"]["nx"])):
        add(f"{name} current density", pair_current / (nx * EMITTER_UM2) * 1e3, table.peak_density() * 1e3, "at most",
            f"{name} at full scale against the least density of peak fT", "mA/um2")
    hot = THERMAL_V * (HOT_C + 273.15) / (CHARACTERISED_C + 273.15)
    swing = full["sign_high_v"] - full["sign_low_v"]
    quad_re = card("re", sizes["quad"]["nx"], section)
    add("quad off fraction", math.exp(-(swing - pair_current * quad_re) / hot), SIGN_OFF_FRACTION, "at most",
        f"current of the off quad device at {HOT_C} C over that of the conducting one", "")
    return checks


# output

def text(sizes, command, table_path, limits_path):
    header = [f"# generated by {command} from {table_path} and {limits_path}, with the equations of ilisize/size.py",
              "# (design document, section First sizes). Lengths and widths are in micrometres."]
    return sizes_module.text(sizes, header)


def write(table_path=TABLE, limits_path=LIMITS, out=OUT, command=GENERATOR):
    """Sizes from the table and the limits, written only when every equation and check has passed."""
    limits = read_limits(limits_path)
    rows = read_table(table_path)
    found = size(rows, limits, str(table_path))
    body = text(found.sizes, command, Path(table_path).as_posix(), Path(limits_path).as_posix())
    if sizes_module.check(tomllib.loads(body), "written sizes") != found.sizes:
        raise IlisizeError("the written sizes do not read back as the sizes found; no sizes were written")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return found


def summary(found):
    figures = found.figures
    lines = [f"DAC: {figures['bits']} bits, unit {figures['unit_current_ua']:.1f} uA, full scale "
             f"{figures['full_scale_ma']:.2f} mA at tt; quantisation at code {figures['low_code']}: "
             f"{figures['quantisation'][0]:.2f} deg, {figures['quantisation'][1]:.3f} dB",
             f"input device at full scale and tt: gm {figures['gm_ms']:.1f} mS, gm re {figures['gm_re']:.2f}, "
             f"Gm {figures['transconductance_ms']:.1f} mS; load {figures['load_ohm']:.1f} ohm",
             f"{'corner':<18}{'gain dB':>9}{'phase deg':>11}{'wired dB':>10}{'supply mA':>11}"]
    for name, (gain, phase, wired) in figures["gains"].items():
        lines.append(f"{name:<18}{gain:>9.2f}{phase:>11.1f}{wired:>10.2f}{figures['supplies_ma'][name]:>11.2f}")
    for found_spread in found.spreads.values():
        lines.append(f"spread of one VGA at code {found_spread.code}: {found_spread.gain_db:.3f} dB, "
                     f"{found_spread.phase_deg:.2f} deg")
    lines.append(f"expected RMS error from mismatch at code {figures['low_code']}: {figures['mismatch'][0]:.2f} deg, "
                 f"{figures['mismatch'][1]:.3f} dB")
    for name in dict.fromkeys(check.name for check in found.checks):
        check = least((check for check in found.checks if check.name == name), key=lambda check: check.margin)
        lines.append(f"least margin: {check.describe()}")
    return "\n".join(lines)
