import dataclasses
import math
import re

import numpy as np

from model import mismatch, spice

SELECTOR = "mmsel"
OFFSET = 1e-3  # V on a gate
FRACTION = 0.01  # relative change of a resistor
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = ("rppd",)
THRESHOLD_STEP = 50e-9  # A into the threshold line, about a millivolt through its source resistance
BASELINE_STEP = 1e-9  # A into the feedback gate line, about a millivolt on the CSA output
MAX_DRIFT = 1e-9  # A of clamp current between the first and the last reference point
MAX_OFF_TRIP = 0.5e-3  # V on VTH between the reference point and the trip point
SEARCH = 30e-3  # V either side of the placed VTH where the trip point is looked for

# SWEEP
# The comparator's output is held at half the supply by a source, so the
# comparator is linear and its trip point is where that source carries no
# current. Each device in turn gets a small offset in series with its gate
# (a resistor is lengthened by a fraction of its own drop), and the source's
# current moves by the device's share. The threshold line and the feedback
# gate line get a step of their own, which refers the currents to VTH and to
# the CSA output. Every point starts from the solution of the one before, so
# the whole sweep solves one operating point and no HIT edge.


class SensitivityError(Exception):
    pass


@dataclasses.dataclass
class Device:
    index: int
    cell: str
    name: str
    kind: str  # nmos, pmos or a resistor model
    nets: tuple
    width: float  # m
    length: float  # m
    multiplier: float

    @property
    def gate(self):
        """Gate net of a MOS, first terminal of a resistor."""
        return self.nets[1] if self.kind in MOS.values() else self.nets[0]

    @property
    def group(self):
        """Cell, gate (or first terminal), channel nets (or second terminal)
        and kind: a diode load and the second stage that it drives are apart.
        An extracted finger may have its drain and source either way round,
        so the channel nets are taken in order of name."""
        if self.kind in MOS.values():
            return (self.cell, self.gate, "/".join(sorted((self.nets[0], self.nets[2]))), self.kind)
        return (self.cell, self.gate, self.nets[1], self.kind)

    @property
    def unit(self):
        return OFFSET if self.kind in MOS.values() else FRACTION


# NETLIST
def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def instance(words):
    nets = [word for word in words[1:] if "=" not in word]
    parameters = {key.lower(): text for key, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
    return nets, parameters


def kind_of(nets):
    """nmos, pmos or the resistor model of an instance's nets, or None for
    anything else and for a dummy MOS, whose drain, gate and source share one
    net."""
    model = nets[-1].lower() if nets else ""
    if model in MOS and len(nets) == 5 and len({net.lower() for net in nets[:3]}) > 1:
        return MOS[model]
    if model in RESISTORS and len(nets) >= 3:
        return model
    return None


def devices(netlist):
    """Every MOS and resistor of the netlist's subcircuits, in order."""
    found = []
    cell = None
    for line in joined_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0].lower().startswith("x"):
            nets, parameters = instance(words)
            parameters.setdefault("m", "1")
            kind = kind_of(nets)
            if kind is None:
                continue
            try:
                size = [mismatch.value(parameters[key]) for key in ("w", "l", "m")]
            except KeyError as error:
                raise SensitivityError(f"{words[0]} in {cell} has no {error.args[0]}") from error
            found.append(Device(len(found) + 1, cell, words[0], kind, tuple(net.lower() for net in nets[:-1]), *size))
    if not found:
        raise SensitivityError("the netlist holds no MOS or resistor in any subcircuit")
    return found


def perturbed(netlist, offsets):
    """The netlist with a source in series with every device's gate (or its
    resistor's second terminal, which lengthens the resistor by a fraction of
    its own drop). offsets maps a device index to (selector point, value)
    pairs, a value being volts on a gate or a fraction of a resistor."""
    output = [f".global {SELECTOR}"]
    cell = None
    index = 0
    for line in joined_lines(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        if not cell or not words or not words[0].lower().startswith("x"):
            output.append(line)
            continue
        nets, _ = instance(words)
        kind = kind_of(nets)
        if kind is None:
            output.append(line)
            continue
        index += 1
        terms = " + ".join(f"(abs(v({SELECTOR}) - {point}) < 0.5 ? {value:.6g} : 0)"
                           for point, value in offsets.get(index, ()))
        if not terms:
            output.append(line)
            continue
        inner = f"mm_{index}"
        original = words[2]
        words[2] = inner
        output.append(" ".join(words))
        if kind in MOS.values():
            output.append(f"bmm_{index} {inner} {original} v={terms}")
        else:
            output.append(f"bmm_{index} {inner} {original} v=({terms})*v({words[1]}, {inner})")
    if index == 0:
        raise SensitivityError("the netlist holds no MOS or resistor in any subcircuit")
    return "\n".join(output) + "\n"


def output_net(netlist, cell):
    """The cell's output port: a drain or source of some MOS of the cell, and
    never one's gate or bulk. An extracted netlist may give the output as a
    finger's source, as the extractor orders a finger's terminals itself."""
    roles = {}
    ports = None
    current = None
    for line in joined_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            if current == cell:
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            current = None
        elif current == cell and words[0].lower().startswith("x"):
            nets, _ = instance(words)
            if nets and nets[-1].lower() in MOS and len(nets) == 5:
                for role, net in zip("dgsb", nets[:4]):
                    roles.setdefault(net.lower(), set()).add(role)
    if ports is None:
        raise SensitivityError(f"the netlist has no subcircuit {cell}")
    found = [port for port in ports if roles.get(port) and roles[port] <= {"d", "s"}]
    if len(found) != 1:
        raise SensitivityError(f"{cell} has {len(found)} ports that only channel terminals reach "
                               f"({', '.join(found)}), expected its one output")
    return ports.index(found[0])


def threshold_instance(channel_text, line="vth"):
    """Cell and nets of the channel's one instance that takes the threshold line."""
    found = []
    inside = False
    for text in joined_lines(channel_text):
        words = text.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "channel"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nets, _ = instance(words)
            if line in (net.lower() for net in nets[:-1]):
                found.append((nets[-1].lower(), [net.lower() for net in nets[:-1]]))
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} cells of the channel take {line.upper()}, expected one")
    return found[0]


def decision_node(netlist, channel_text, top="xchannel"):
    cell, nets = threshold_instance(channel_text)
    return cell, f"{top}.{nets[output_net(netlist, cell)]}"


def sweep_offsets(found):
    return {device.index: [(device.index, device.unit)] for device in found}


def bench_lines(found, decision, level, line="vth", feedback="vfb"):
    """Selector, clamp and the two line steps, which take the two points after the devices."""
    count = len(found)
    return (f"vmmsel {SELECTOR} 0 dc 0\n"
            f"vclamp {decision} 0 dc {level:.6f}\n"
            f"bthreshold_step 0 {line} i=(abs(v({SELECTOR}) - {count + 1}) < 0.5 ? {THRESHOLD_STEP:.6g} : 0)\n"
            f"bbaseline_step 0 {feedback} i=(abs(v({SELECTOR}) - {count + 2}) < 0.5 ? {BASELINE_STEP:.6g} : 0)\n")


def sweep_control(found, line, follower, output, vdd, vth, source="vth"):
    """The clamp is first swept alone, to the level of the comparator's
    output at which HIT crosses half the supply. VTH is then swept to where
    the clamp carries no current, so the comparator sits at its trip point,
    and the offsets are taken there."""
    return "\n".join(["set wr_singlescale", "set wr_vecnames", f"dc vclamp 0 {vdd:.6f} 10m",
                      f"meas dc switching when v(hit)={vdd / 2:.6f} cross=1", 'echo "switching $&switching"',
                      "alter vclamp dc = $&switching",
                      f"dc {source} {vth - SEARCH:.6f} {vth + SEARCH:.6f} 2m",
                      f"meas dc tripping when i(vclamp)=0 cross=1", 'echo "tripping $&tripping"',
                      f"alter {source} dc = $&tripping", f"dc vmmsel 0 {len(found) + 3} 1",
                      f"wrdata sensitivity.txt i(vclamp) v({line}) v({follower}) v({output})"])


def weights(table, found):
    """Threshold shift at the CSA output (V) per unit offset of each device,
    the follower's small-signal gain, and how far the reference point lies
    from the trip point on VTH. The currents are referred to the CSA output
    through the step of the feedback gate line, because the comparator does
    not answer its two inputs alike (its common-mode gain is not nil) and a
    threshold is taken at the CSA output. A device that moves the baseline
    moves the clamp current through it too, so the threshold, the trip point
    less the baseline, moves by the current alone. The sweep ends on a
    reference point, which must give the first one again."""
    selector, current, line, follower, output = table.T
    count = len(found)
    expected = count + 4
    if len(selector) != expected or not np.allclose(selector, np.arange(expected)):
        raise SensitivityError(f"the sweep solved {len(selector)} of {expected} points")
    if abs(current[-1] - current[0]) > MAX_DRIFT:
        raise SensitivityError(f"the clamp current moved {(current[-1] - current[0]) * 1e9:.3f} nA between the "
                               "reference points, so the sweep left its solution")
    stepped = line[count + 1] - line[0]
    if not stepped > 0.1e-3:
        raise SensitivityError(f"a step into the threshold line moved it {stepped * 1e3:.3f} mV")
    per_threshold = (current[count + 1] - current[0]) / stepped
    if per_threshold == 0:
        raise SensitivityError("a step on VTH did not move the clamp current, so the comparator is not linear there")
    off_trip = current[0] / per_threshold
    if abs(off_trip) > MAX_OFF_TRIP:
        raise SensitivityError(f"the reference point lies {off_trip * 1e3:.1f} mV on VTH from the trip point")
    moved = output[count + 2] - output[0]
    if not moved > 0.2e-3:
        raise SensitivityError(f"a step on the feedback gate moved the CSA output {moved * 1e3:.3f} mV")
    follower_gain = (follower[count + 2] - follower[0]) / moved
    if not 0.5 < follower_gain < 1.2:
        raise SensitivityError(f"the follower output follows the CSA output by {follower_gain:.3f}")
    per_output = (current[count + 2] - current[0]) / moved
    if per_output * per_threshold >= 0:
        raise SensitivityError("the clamp current moves the same way for the CSA output and for VTH")
    found_weights = {device.index: -(current[device.index] - current[0]) / per_output / device.unit
                     for device in found}
    common_mode = -per_output / follower_gain / per_threshold
    return found_weights, follower_gain, off_trip, common_mode


# RAMPS
# A trip point found in a transient, where a ramp takes HIT through both
# edges and its mean cancels the comparator's lag.
@dataclasses.dataclass
class Segment:
    point: int  # selector or code value during the segment
    low: float  # V
    high: float
    start: float  # s
    rise: float
    peak: float
    end: float


def ramp_plan(points, low, high, rate, start, settle=50e-9):
    found = []
    for point in points:
        ramp = (high - low) / rate
        found.append(Segment(point, low, high, start, start + settle, start + settle + ramp, start + settle + 2 * ramp))
        start = found[-1].end
    return found


def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + " ]"


def ramp_sources(segments):
    """PWL vectors of the ramped source and of the point, which steps as a segment starts."""
    ramp = [(0.0, segments[0].low)]
    point = [(0.0, segments[0].point)]
    for segment in segments:
        if segment.start > 0:
            point += [(segment.start, point[-1][1]), (segment.start + 10e-9, segment.point)]
        ramp += [(segment.rise, segment.low), (segment.peak, segment.high), (segment.end, segment.low)]
    return pwl(ramp), pwl(point)


def segment_trip(time, hit, values, segment, half, max_split):
    """Mean of the values at HIT's rise and at its fall on one ramp, that
    takes HIT up and back down, and the distance between the two."""
    name = f"the ramp of point {segment.point}"
    during = (time >= segment.rise) & (time <= segment.end)
    if np.count_nonzero(during) < 4:
        raise SensitivityError(f"{name} holds too few samples")
    if np.interp(segment.rise, time, hit) > half:
        raise SensitivityError(f"HIT is high at the start of {name}, so its trip point lies under it")
    rises, falls = spice.crossings(time[during], hit[during], half)
    if not rises:
        raise SensitivityError(f"the trip point of {name} lies over it")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise SensitivityError(f"HIT crossed {len(rises)} times up and {len(falls)} times down on {name}, "
                               "expected once each")
    up, down = (float(np.interp(moment, time, values)) for moment in (rises[0], falls[0]))
    if abs(up - down) > max_split:
        raise SensitivityError(f"{name} trips {(up - down) * 1e3:.2f} mV apart rising and falling")
    return (up + down) / 2, up - down


# VARIANCE
def sigma(device, coefficients):
    """Threshold spread (V) of a MOS, or the relative spread of a resistor, as the kit draws it."""
    return coefficients[device.kind] / math.sqrt(device.width * device.length * device.multiplier * 1e12)


def variances(found, found_weights, coefficients):
    """Variance of the threshold at the CSA output (V2) of each device group."""
    groups = {}
    for device in found:
        part = (found_weights[device.index] * sigma(device, coefficients)) ** 2
        groups[device.group] = groups.get(device.group, 0.0) + part
    return groups
