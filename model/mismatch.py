import math
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MismatchError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise MismatchError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def kit_coefficients(models):
    """Threshold spread coefficients (V.um) of the low-voltage devices from the kit's mismatch library."""
    path = pathlib.Path(models) / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"(?m)^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise MismatchError(f"no delvto mismatch coefficient for {kind} in {path}")
        found[kind] = float(match[1])  # the library divides by sqrt(area in um2)
    # The resistor's sheet spread is a percentage for 1 um2, as R3 scales it.
    path = pathlib.Path(models) / "resistors_mod_mismatch.lib"
    text = path.read_text()
    match = re.search(rf"(?ms)^\.model\s+res_rppd\b.*?^\+\s*smm_rsh\s*=\s*({NUMBER})", text)
    if not match:
        raise MismatchError(f"no rppd sheet mismatch in {path}")
    found["rppd"] = float(match[1]) / 100
    return found


def subcircuits(netlist):
    """Devices of each subcircuit: (name, nets, parameters)."""
    cells = {}
    current = None
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cells[current].append((words[0], [net.lower() for net in nets], parameters))
    return cells


def step_sigma(netlist, coefficients, step, gm_over_id=10.0):
    """Spread of one trim step (e-) from the threshold spread of a DAC unit,
    taken in moderate inversion at gm/Id of 10 per volt. The units are the
    longest devices on VBDAC, as the hold source shares that gate."""
    cells = subcircuits(netlist)
    if "comparator" not in cells:
        raise MismatchError("the netlist has no subcircuit comparator")
    units = [(value(parameters["l"]), value(parameters["w"]) * value(parameters["l"]), value(parameters.get("m", "1")))
             for name, nets, parameters in cells["comparator"]
             if len(nets) >= 5 and nets[1] == "vbdac" and nets[-1] == "sg13_lv_pmos"]
    if not units:
        raise MismatchError("no DAC unit on VBDAC in comparator")
    longest = max(length for length, area, count in units)
    area = sum(area * count for length, area, count in units if length == longest)
    count = sum(count for length, area, count in units if length == longest)
    unit_sigma = coefficients["pmos"] / math.sqrt(area / count * 1e12)
    return step * unit_sigma * gm_over_id
