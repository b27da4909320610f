"""The devices and nets of the vector modulator, from its sizes.

The netlist writer and the layout generator both read this one description, so the
schematic and the drawn cell cannot drift apart.
"""

import dataclasses

from . import CELL


@dataclasses.dataclass
class Device:
    name: str
    model: str
    pins: dict
    parameters: dict
    group: str

    def nets(self):
        return list(self.pins.values())


def ports(bits):
    return (["VDD", "VSS", "INIP", "ININ", "INQP", "INQN", "OUTP", "OUTN", "SI", "SQ"]
            + [f"DI[{bit}]" for bit in reversed(range(bits))]
            + [f"DQ[{bit}]" for bit in reversed(range(bits))])


def _npn(name, collector, base, emitter, nx, group):
    return Device(name, "npn13G2", {"c": collector, "b": base, "e": emitter, "bn": "VSS"}, {"Nx": nx}, group)


def _rppd(name, one, two, width, length, group):
    return Device(name, "rppd", {"1": one, "2": two, "bn": "VSS"}, {"w": width, "l": length, "b": 0}, group)


def _mos(name, model, drain, gate, source, width, length, fingers, group):
    return Device(name, model, {"d": drain, "g": gate, "s": source, "b": "VSS"},
                  {"w": width, "l": length, "ng": fingers}, group)


def _cap(name, plus, minus, side, group):
    return Device(name, "cap_cmim", {"PLUS": plus, "MINUS": minus}, {"w": side, "l": side}, group)


def vga(path, sizes):
    """One Gilbert VGA: input pair, switched quad and binary tail DAC. path is "I" or "Q"."""
    low = path.lower()
    tail, left, right = f"{low}_tail", f"{low}_collector_p", f"{low}_collector_n"
    sign_p, sign_n = f"S{path}P", f"S{path}N"
    pair, quad, dac = sizes["input_pair"]["nx"], sizes["quad"]["nx"], sizes["dac"]
    group = f"vga_{low}"
    devices = [
        _npn(f"q{low}_pair_p", left, f"IN{path}P", tail, pair, group),
        _npn(f"q{low}_pair_n", right, f"IN{path}N", tail, pair, group),
        # a positive sign (SxP above SxN) sends the INxP collector current to OUTN, so the VGA does not invert
        _npn(f"q{low}_quad_1", "OUTN", sign_p, left, quad, group),
        _npn(f"q{low}_quad_2", "OUTP", sign_n, left, quad, group),
        _npn(f"q{low}_quad_3", "OUTP", sign_p, right, quad, group),
        _npn(f"q{low}_quad_4", "OUTN", sign_n, right, quad, group),
        _rppd(f"r{low}_base_p", "VB", f"IN{path}P", sizes["bias"]["base_width"], sizes["bias"]["base_length"], group),
        _rppd(f"r{low}_base_n", "VB", f"IN{path}N", sizes["bias"]["base_width"], sizes["bias"]["base_length"], group),
    ]
    dac_group = f"dac_{low}"
    unit_width = dac["unit_width"][low]
    for bit in range(dac["bits"]):
        units = 2**bit
        node = f"{low}_dac_{bit}"
        # Every source finger is one unit wide, as in the reference diode. A 16 um finger carries
        # 36% more current per um than eight of 2 um at the same gate voltage, so wider fingers
        # would break the binary ratios.
        devices.append(_mos(f"m{low}_source_{bit}", "sg13_lv_nmos", node, "VREF", "VSS",
                            unit_width * units, dac["unit_length"], units, dac_group))
        # The switches only carry the current, so their fingers are segments of segment_units units,
        # which keeps the extracted cell small.
        segments = max(1, units // dac["segment_units"])
        devices.append(_mos(f"m{low}_switch_{bit}", "sg13_lv_nmos", tail, f"D{path}[{bit}]", node,
                            dac["switch_width"] * units, dac["switch_length"], segments, dac_group))
    # The keeper holds the tail node near 1 V at code 0, where it would otherwise float up to the base bias.
    devices.append(_mos(f"m{low}_keeper", "sg13_lv_nmos", tail, "VREF", "VSS",
                        dac["keeper_width"], dac["keeper_length"], 1, dac_group))
    return devices


def sign_driver(path, sizes):
    """Turns the 1.2 V sign input into the two quad base levels, about 2.5 V and 2.1 V."""
    low, sign = path.lower(), sizes["sign"]
    tail, cascode_p, cascode_n = f"{low}_sign_tail", f"{low}_sign_cascode_p", f"{low}_sign_cascode_n"
    drive_p, drive_n = f"{low}_sign_drive_p", f"{low}_sign_drive_n"
    group = f"sign_{low}"
    return [
        _mos(f"m{low}_sign_on", "sg13_lv_nmos", cascode_p, f"S{path}", tail,
             sign["pair_width"], sign["pair_length"], 1, group),
        _mos(f"m{low}_sign_off", "sg13_lv_nmos", cascode_n, "VLOGIC", tail,
             sign["pair_width"], sign["pair_length"], 1, group),
        _mos(f"m{low}_sign_tail", "sg13_lv_nmos", tail, "VREF", "VSS",
             sign["tail_width"], sizes["dac"]["unit_length"], sign["tail_fingers"], group),
        # thick-oxide cascodes keep the 3.3 V drive nodes off the lv devices
        _mos(f"m{low}_sign_cascode_p", "sg13_hv_nmos", drive_p, "VB", cascode_p,
             sign["cascode_width"], sign["cascode_length"], 1, group),
        _mos(f"m{low}_sign_cascode_n", "sg13_hv_nmos", drive_n, "VB", cascode_n,
             sign["cascode_width"], sign["cascode_length"], 1, group),
        # Keepers hold the cascode source of the off side near 1 V. Left to leakage, that node makes
        # the operating point fail to converge at some states and corners.
        _mos(f"m{low}_sign_keeper_p", "sg13_lv_nmos", cascode_p, "VREF", "VSS",
             sizes["dac"]["keeper_width"], sizes["dac"]["keeper_length"], 1, group),
        _mos(f"m{low}_sign_keeper_n", "sg13_lv_nmos", cascode_n, "VREF", "VSS",
             sizes["dac"]["keeper_width"], sizes["dac"]["keeper_length"], 1, group),
        _rppd(f"r{low}_sign_load_p", "VDD", drive_p, sign["load_width"], sign["load_length"], group),
        _rppd(f"r{low}_sign_load_n", "VDD", drive_n, sign["load_width"], sign["load_length"], group),
        _npn(f"q{low}_follower_p", "VDD", drive_p, f"S{path}P", sign["follower_nx"], group),
        _npn(f"q{low}_follower_n", "VDD", drive_n, f"S{path}N", sign["follower_nx"], group),
        _rppd(f"r{low}_pulldown_p", f"S{path}P", "VSS", sign["pulldown_width"], sign["pulldown_length"], group),
        _rppd(f"r{low}_pulldown_n", f"S{path}N", "VSS", sign["pulldown_width"], sign["pulldown_length"], group),
    ]


def shared(sizes):
    load, reference, bias, dac = sizes["load"], sizes["reference"], sizes["bias"], sizes["dac"]
    decoupling = sizes["decoupling"]
    devices = [
        _rppd("r_load_p", "VDD", "OUTP", load["width"], load["length"], "output"),
        _rppd("r_load_n", "VDD", "OUTN", load["width"], load["length"], "output"),
        _rppd("r_reference", "VDD", "VREF", reference["width"], reference["length"], "bias"),
        _mos("m_reference", "sg13_lv_nmos", "VREF", "VREF", "VSS",
             reference["diode_width"], dac["unit_length"], reference["diode_fingers"], "bias"),
        _rppd("r_bias_top", "VDD", "VB", bias["top_width"], bias["top_length"], "bias"),
        _rppd("r_bias_middle", "VB", "VLOGIC", bias["middle_width"], bias["middle_length"], "bias"),
        _rppd("r_bias_bottom", "VLOGIC", "VSS", bias["bottom_width"], bias["bottom_length"], "bias"),
        _cap("c_reference", "VREF", "VSS", decoupling["bias_side"], "decoupling"),
        _cap("c_bias", "VB", "VSS", decoupling["bias_side"], "decoupling"),
        _cap("c_logic", "VLOGIC", "VSS", decoupling["bias_side"], "decoupling"),
    ]
    for index in range(decoupling["supply_count"]):
        devices.append(_cap(f"c_supply_{index}", "VDD", "VSS", decoupling["supply_side"], "decoupling"))
    return devices


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets():
                if net not in found:
                    found.append(net)
        return found


def build(sizes):
    devices = vga("I", sizes) + vga("Q", sizes) + sign_driver("I", sizes) + sign_driver("Q", sizes) + shared(sizes)
    return Circuit(CELL, ports(sizes["dac"]["bits"]), devices)
