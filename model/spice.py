import pathlib
import re
import subprocess

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIXTURE = ("benches/sensor.spice", "benches/bias.spice", "benches/settings.spice",
           "spice/channel.spice", "benches/fixture.spice")


class SimulationError(Exception):
    pass


def deck(title, header, netlist, root, control, parameters="charge=0 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0",
         nodes=None):
    includes = [header, netlist] + [pathlib.Path(root) / name for name in FIXTURE] + ([nodes] if nodes else [])
    lines = [title] + [f".include {path}" for path in includes]
    lines += [f".param {parameters}", ".control", control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text, ngspice="ngspice"):
    """Write and run one deck in the folder; its log is returned and kept beside it."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.spice"
    path.write_text(text)
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{ngspice} could not be started for {name}: {error}") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with exit code {done.returncode} in {name}")
    check_log(output, name)
    return output


def check_log(text, name="the run"):
    """Refuse a run whose operating point fell back to a transient, or that reported an error or a failed measure."""
    if re.search(r"(?i)transient op", text):
        raise SimulationError(f"an operating point of {name} converged only by the transient fallback")
    failed = re.search(r"(?im)^.*(meas\w*.*failed|error.*measure|no such vector).*$", text)
    if failed:
        raise SimulationError(f"a measure of {name} found nothing: {failed[0].strip()}")
    stopped = re.search(r"(?im)^\s*error[: ].*$", text)
    if stopped:
        raise SimulationError(f"ngspice reported in {name}: {stopped[0].strip()}")


def models_folder(header_text):
    """The kit's ngspice model folder, where the header's first .lib lies."""
    match = re.search(r"(?im)^\.lib\s+(\S+)\s", header_text)
    if not match:
        raise SimulationError("the header names no model library")
    return pathlib.Path(match[1]).parent


# NODESETS
# Every fresh operating point of the channel takes dynamic gmin stepping,
# 5 to 10 s. A nodeset of a solution at rest in the same state lets the
# later ones converge in a few iterations, and the nodes that differ in a
# deck are released after the first iterations.
def node_voltages(text):
    """(node, voltage as written) of each line of a wrnodev file."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(rf"\.ic\s+v\(([^()\s]+)\)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise SimulationError(f"unreadable node line: {line[:60]!r}")
        found.append((match[1], match[2]))
    return found


def nodeset(text, exclude=()):
    """.nodeset lines from a wrnodev file, leaving out the excluded nodes."""
    lines = [f".nodeset v({node}) = {volts}" for node, volts in node_voltages(text) if node.lower() not in exclude]
    if len(lines) < 10:
        raise SimulationError(f"the rest solution holds {len(lines)} nodes")
    return "\n".join(lines) + "\n"


# OUTPUTS
def read_table(path, columns):
    """A wrdata file written with one scale and vector names: time (or
    frequency) and the named vectors, every value finite."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no output {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")
    names = lines[0].split()
    if len(names) != columns:
        raise SimulationError(f"{path.name} has {len(names)} columns, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path.name} line {number} is garbled: {line[:60]!r}")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if len(rows) < 10 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} has {len(rows)} rows or values that are not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise SimulationError(f"the scale of {path.name} does not rise")
    return table


def read_values(text, key, count):
    """The numbers of the one log line that begins with the key."""
    found = re.findall(rf"(?m)^{re.escape(key)}((?:\s+{NUMBER})+)\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"expected one line {key!r} in the log, found {len(found)}")
    values = [float(word) for word in found[0].split()]
    if len(values) != count or not all(np.isfinite(values)):
        raise SimulationError(f"line {key!r} has {len(values)} values, expected {count}")
    return values


def crossings(time, values, level):
    """Times at which the values cross the level upward and downward, interpolated."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    rises, falls = [], []
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        moment = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rises if above[index + 1] else falls).append(moment)
    return rises, falls


def level_at(segment, moment):
    """The ramped source at that moment of its segment, which rises from low
    to high between rise and peak and falls back by its end."""
    if moment <= segment.peak:
        fraction = (moment - segment.rise) / (segment.peak - segment.rise)
    else:
        fraction = (segment.end - moment) / (segment.end - segment.peak)
    return segment.low + min(max(fraction, 0.0), 1.0) * (segment.high - segment.low)
