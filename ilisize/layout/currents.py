import dataclasses
import math

from .. import hand
from ..errors import IlisizeError

# widths and via counts carry 10 % over the hand calculation's currents
MARGIN = 1.1


@dataclasses.dataclass
class Currents:
    """The largest DC currents in mA, margin included."""
    unit: dict
    bits: int
    reference: float
    sign: float
    divider: float
    pulldown: float
    supply: float
    output: float
    # mirror current per square of a VREF-gated device, W/L, in saturation
    per_square: float

    def tail(self, path):
        return self.unit[path] * (2**self.bits - 1)

    def side(self, path):
        return self.tail(path) / 2

    def bit(self, path, bit):
        return self.unit[path] * 2**bit


def currents(sizes):
    """DC currents of the hand calculation at the corner where rppd is lowest, which draws the most current."""
    corner = min(hand.RPPD_SHEET, key=hand.RPPD_SHEET.get)
    bits = sizes["dac"]["bits"]
    # the 45 degree states draw the most supply current and put the most into one load
    diagonal = round((2**bits - 1) / math.sqrt(2))
    scale = 1e3 * MARGIN
    unit = {path: hand.unit_current(sizes, corner, path) * scale for path in ("i", "q")}
    sign = sizes["sign"]
    high = hand.stack(sizes, diagonal, corner)["sign_high_v"]
    pulldown = high / hand.rppd_ohm(sign["pulldown_width"], sign["pulldown_length"], corner) * scale
    return Currents(unit=unit, bits=bits, reference=hand.reference_current(sizes, corner) * scale,
                    sign=hand.sign_current(sizes, corner) * scale,
                    divider=hand.divider(sizes, corner)["current"] * scale,
                    pulldown=pulldown, supply=hand.supply_current(sizes, diagonal, corner) * scale,
                    output=(unit["i"] + unit["q"]) / 2 * diagonal,
                    per_square=hand.reference_current(sizes, corner) * scale * sizes["dac"]["unit_length"]
                    / sizes["reference"]["diode_width"])


def pin_currents(device, flows):
    """The largest DC current in mA through each pin of a device, known by its name in the circuit."""
    name = device.name
    path = name[1] if name[:2] in ("qi", "qq", "mi", "mq", "ri", "rq") and name[2:3] == "_" else None
    kind = name[3:] if path else name
    if device.model == "cap_cmim" or kind.startswith("base_"):
        value = 0.0
    elif kind.startswith(("source_", "switch_")):
        value = flows.bit(path, int(kind.rsplit("_", 1)[1]))
    elif kind.startswith(("pair_", "quad_")):
        value = flows.side(path)
    elif kind.startswith(("follower_", "pulldown_")):
        value = flows.pulldown
    elif "keeper" in kind:
        value = flows.per_square * device.parameters["w"] / device.parameters["l"]
    elif kind.startswith("sign_"):
        value = flows.sign
    elif kind.startswith("r_load_"):
        value = flows.output
    elif kind in ("r_reference", "m_reference"):
        value = flows.reference
    elif kind.startswith("r_bias_"):
        value = flows.divider
    else:
        raise IlisizeError(f"no DC current is known for device {name}")
    carrying = {"npn13G2": ("c", "e"), "rppd": ("1", "2"), "sg13_lv_nmos": ("d", "s"), "sg13_hv_nmos": ("d", "s")}
    return {pin: (value if pin in carrying.get(device.model, ()) else 0.0) for pin in device.pins}


def net_currents(design, flows):
    """The largest DC current in mA that any wire of a net carries."""
    known = {"VDD": flows.supply, "VSS": flows.supply, "OUTP": flows.output, "OUTN": flows.output}
    for path in ("i", "q"):
        known[f"{path}_tail"] = flows.tail(path)
        known[f"{path}_collector_p"] = known[f"{path}_collector_n"] = flows.side(path)
        for bit in range(flows.bits):
            known[f"{path}_dac_{bit}"] = flows.bit(path, bit)
    found = {}
    for device in design.devices:
        for pin, value in pin_currents(device, flows).items():
            net = device.pins[pin]
            found[net] = found.get(net, 0.0) + value / 2
    found.update(known)
    return found
