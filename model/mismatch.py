import math
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MismatchError(Exception):
    pass


# THRESHOLD OFFSET SOURCES
# Each group is the devices of one cell that share a gate net and a role,
# because the extractor splits a drawn device into fingers. The weight
# refers the group's threshold-voltage spread to the CSA output: one for a
# device that moves the baseline, one over the follower gain for one that
# moves the trip point at the follower output. The comparator loads are
# taken at one, as the degenerated pair's transconductance is close to
# theirs, and the weak-inversion source of the feedback current moves the
# feedback device's gate-source voltage by its own offset.
GROUPS = (
    # cell, gate net, model, role, refers through the follower
    ("comparator", "inp", "nmos", "input pair", True),
    ("comparator", "inn", "nmos", "input pair", True),
    ("comparator", "d1", "pmos", "pair load", True),
    ("comparator", "d2", "pmos", "pair load", True),
    ("follower", "in", "pmos", "follower device", True),
    ("elbias", "vfb", "nmos", "feedback device", False),
    ("elbias", "vbifb", "pmos", "feedback current source", False),
)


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


def gate_area(cells, cell, gate, kind):
    """Total gate area (m2) of the cell's devices of this kind whose gate is on the net."""
    if cell not in cells:
        raise MismatchError(f"the netlist has no subcircuit {cell}")
    area = 0.0
    for name, nets, parameters in cells[cell]:
        if len(nets) < 5 or nets[-1] != f"sg13_lv_{kind}" or nets[1] != gate:
            continue
        multiplier = value(parameters.get("m", "1"))
        area += value(parameters["w"]) * value(parameters["l"]) * multiplier
    if area <= 0:
        raise MismatchError(f"no {kind} with its gate on {gate} in {cell}")
    return area


def offset_sources(netlist, coefficients):
    """Each group's threshold-voltage spread (V rms) and whether it sits behind the follower."""
    cells = subcircuits(netlist)
    sources = []
    for cell, gate, kind, role, behind in GROUPS:
        area = gate_area(cells, cell, gate, kind)
        sources.append((role, coefficients[kind] / math.sqrt(area * 1e12), behind))
    return sources


def offset_sigma(sources, gain, follower_gain):
    """Untrimmed threshold spread in electrons: the sources added in quadrature at the CSA output."""
    total = 0.0
    for role, sigma, behind in sources:
        total += (sigma / (follower_gain if behind else 1.0)) ** 2
    return math.sqrt(total) / gain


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
