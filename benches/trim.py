#!/usr/bin/env python3
import fcntl
import hashlib
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

TARGET_E = 1000.0
WINDOW_E = 150.0
CODES = tuple(range(16))
ZERO_CODES = (7, 8)  # half a step either side of no DAC offset
CALIBRATION_E = 5000.0
NUMBER = spice.NUMBER


class SearchError(Exception):
    pass


# NGSPICE CONTROL
CALIBRATE = """
tran 0.05n 45n
meas tran base_out avg v(xchannel.csa_out) from=14n to=19n
meas tran peak_out max v(xchannel.csa_out) from=20n to=45n
meas tran base_follower avg v(xchannel.follower_out) from=14n to=19n
meas tran peak_follower max v(xchannel.follower_out) from=20n to=45n
let half = v(vdd)[0] / 2
echo "calibration $&base_out $&peak_out $&base_follower $&peak_follower"
set half = $&half
set base_out = $&base_out
let gain_out = (peak_out - base_out) / 5000
set gain_out = $&gain_out
let gain_follower = (peak_follower - base_follower) / 5000
set gain_follower = $&gain_follower
let vth = base_follower + 1000 * gain_follower
set vth = $&vth
"""

# A code whose trip point lies outside its window is reported with the CSA
# output at that end, so it reads as a bound and never as a found trip. The
# output follows vshift with the slope of the feedback device's body effect,
# which the sweep of a middle code measures for the narrow windows after it.
SWEEP = """
alter v.xsettings.vcode0 dc = {bit0}
alter v.xsettings.vcode1 dc = {bit1}
alter v.xsettings.vcode2 dc = {bit2}
alter v.xsettings.vcode3 dc = {bit3}
alter vth dc = $vth
dc vshift {low} {high} {step}
let final = length(v(hit)) - 1
let hit_first = v(hit)[0]
let hit_last = v(hit)[$&final]
let out_first = v(xchannel.csa_out)[0]
let out_last = v(xchannel.csa_out)[$&final]
let shift = v(vfb, vfb_bias)
let slope = (out_last - out_first) / (shift[$&final] - shift[0])
if hit_first > $half
  echo "code {code} below $&out_first"
else
  if hit_last < $half
    echo "code {code} above $&out_last"
  else
    meas dc out_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
    meas dc gate_trip find v(vfb) when v(hit)=$half rise=1
    let shift_trip = gate_trip - v(vfb_bias)[0]
    echo "code {code} trip $&out_trip"
    set trip{code} = $&out_trip
    set shift{code} = $&shift_trip
    set slope = $&slope
    unlet out_trip
    unlet gate_trip
  end
end
"""

def sweep(code, low, high, step):
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(4)}
    return SWEEP.format(code=code, low=low, high=high, step=step, **bits)


# Codes 7 and 8 are swept wide, because the sample's offset is unknown. The
# code nearest the target and its two neighbours follow in narrow windows
# placed from the step between 7 and 8, as the ladder is nearly linear.
MIDDLE = sweep(7, "-15m", "95m", "1m") + sweep(8, "-15m", "95m", "1m")

NEIGHBOURS = """
let level = $base_out + {target} * $gain_out
let step_code = $trip8 - $trip7
let centre = 7 + floor((level - $trip7) / step_code + 0.5)
let centre = (centre lt 1) * 1 + (centre gt 14) * 14 + (centre ge 1) * (centre le 14) * centre
set centre = $&centre
"""

NEIGHBOUR = """
let offset_code = {code} - 7
let middle_shift = $shift7 + offset_code * ($shift8 - $shift7)
let low = middle_shift - {half_window} / $slope
let high = middle_shift + {half_window} / $slope
set low = $&low
set high = $&high
"""


def neighbour_sweeps(target=TARGET_E):
    """Control text that sweeps the three codes around the predicted one, codes 7 and 8 aside."""
    lines = [NEIGHBOURS.format(target=target)]
    for code in CODES:
        if code in ZERO_CODES:
            continue
        lines.append(f"if abs($centre - {code}) < 1.5\n")
        lines.append(NEIGHBOUR.format(code=code, half_window="0.010"))
        lines.append(sweep(code, "$low", "$high", "0.5m"))
        lines.append("end\n")
    return "".join(lines)


# The mismatch-free channel places VTH so that codes 7 and 8 sit either side
# of the target, as the chip's global threshold tune does for the matrix mean.
PLACE = """
{sweeps}
let mean_threshold = (($trip7 + $trip8) / 2 - $base_out) / $gain_out
let vth = $vth + ({target} - mean_threshold) * $gain_follower
set vth = $&vth
echo "placed $vth"
"""


def plain_header(text):
    """The mismatch-free twin of a mismatch header: the same corner without
    mismatch, so the sample's title line and seed go too, and every sample of
    a corner has the same twin."""
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    text = re.sub(r"(?m)^\*.*\n", "", text)
    return re.sub(r"(?im)^(\.option\b.*?)\s*\bseed\s*=\s*\S+", r"\1", text)


def deck(header, netlist, root, control):
    return spice.deck("* Threshold trim search", header, netlist, root, control,
                      parameters="charge=5000 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0")


def run(folder, name, text):
    try:
        return spice.run(folder, name, text)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error


# MEASUREMENT
def check_log(text):
    """Refuse a run whose operating point fell back to a transient or whose measure failed."""
    try:
        spice.check_log(text, "the search")
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error


def parse_calibration(text):
    """Baseline and gain (V/e-) at the CSA output from the calibration hit."""
    found = re.findall(rf"(?m)^calibration ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise SearchError(f"expected one calibration line, found {len(found)}")
    base_out, peak_out, base_follower, peak_follower = map(float, found[0])
    gain = (peak_out - base_out) / CALIBRATION_E
    if not gain > 0:
        raise SearchError(f"the calibration hit gave no gain ({gain:g} V/e-)")
    return base_out, gain


def parse_placed(text):
    found = re.findall(rf"(?m)^placed ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise SearchError(f"expected one placed threshold line, found {len(found)}")
    return float(found[0])


def parse_codes(text):
    """Each swept code's trip point at the CSA output: (kind, volts), kind trip, below or above."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = re.fullmatch(rf"code (\d+) (trip|below|above) ({NUMBER})\s*", line)
        if not match:
            raise SearchError(f"unreadable line: {line!r}")
        code = int(match[1])
        if code not in CODES or code in codes:
            raise SearchError(f"code {code} is out of range or given twice")
        codes[code] = (match[2], float(match[3]))
    missing = [code for code in ZERO_CODES if code not in codes]
    if missing:
        raise SearchError(f"no trip point for codes {missing}")
    return codes


def thresholds(codes, base_out, gain):
    """Threshold in electrons of each code: trip point less baseline, over the gain."""
    return {code: (kind, (volts - base_out) / gain) for code, (kind, volts) in codes.items()}


def best_code(levels, target=TARGET_E):
    """The code whose found threshold lies nearest the target; the lower code on a tie."""
    found = [(abs(electrons - target), code) for code, (kind, electrons) in levels.items() if kind == "trip"]
    if not found:
        raise SearchError("no code has its trip point inside the sweep")
    return min(found)[1]


def untrimmed(levels):
    kinds = {levels[code][0] for code in ZERO_CODES}
    if kinds != {"trip"}:
        raise SearchError(f"codes {ZERO_CODES} have no trip point inside the sweep")
    return sum(levels[code][1] for code in ZERO_CODES) / len(ZERO_CODES)


def check_ladder(levels):
    """The found trip points must rise with the code, or the DAC or the search is broken."""
    found = sorted((code, electrons) for code, (kind, electrons) in levels.items() if kind == "trip")
    for (low_code, low), (high_code, high) in zip(found, found[1:]):
        if not high > low:
            raise SearchError(f"code {high_code} trips at {high:.0f} e-, not above code {low_code} at {low:.0f} e-")


def check_bracket(levels, target=TARGET_E):
    """The target must lie between two adjacent found codes, or beyond an end code."""
    found = {code: electrons for code, (kind, electrons) in levels.items() if kind == "trip"}
    if found.get(CODES[0], target) > target or found.get(CODES[-1], target) < target:
        return
    for code in CODES[:-1]:
        if code in found and code + 1 in found and found[code] <= target <= found[code + 1]:
            return
    raise SearchError(f"no two adjacent codes found either side of {target:.0f} e-")


def figures(levels, target=TARGET_E, window=WINDOW_E):
    check_ladder(levels)
    check_bracket(levels, target)
    code = best_code(levels, target)
    error = levels[code][1] - target
    return {"trimmed_ok": int(abs(error) <= window), "untrimmed_e": untrimmed(levels),
            "trimmed_error_e": error, "code": code}


# PLACEMENT, ONCE A CORNER
# Every sample of a corner has the same mismatch-free twin, so the first
# sample to get the lock places VTH and leaves it beside the sample folders
# under a key of everything that the placement reads; the others read it.
def placement_key(header_text, netlist_text, bench_texts):
    digest = hashlib.sha256()
    for text in (header_text, netlist_text, *bench_texts):
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:16]


def read_placed(path):
    """VTH from a placement file; a file that is not one number fails."""
    text = path.read_text()
    match = re.fullmatch(rf"\s*({NUMBER})\s*", text)
    if not match:
        raise SearchError(f"unreadable placement file {path}: {text[:40]!r}")
    return float(match[1])


def placed_vth(folder, header, netlist, root):
    plain = plain_header(header.read_text())
    benches = [(root / name).read_text() for name in spice.FIXTURE]
    key = placement_key(plain, netlist.read_text(), benches + [MIDDLE, CALIBRATE, PLACE])
    shared = folder.parent / f"placement-{key}"
    with open(folder.parent / f"placement-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if shared.exists():
            vth = read_placed(shared)
            print(f"VTH read from {shared.name}, placed by an earlier sample of this corner")
            return vth
        nominal_header = folder / "nominal_header.spice"
        nominal_header.write_text(plain)
        place = PLACE.format(sweeps=MIDDLE, target=TARGET_E)
        vth = parse_placed(run(folder, "nominal", deck(nominal_header, netlist, root, CALIBRATE + place)))
        shared.write_text(f"{vth!r}\n")
        return vth


# SEARCH
def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])

    vth = placed_vth(folder, header, netlist, root)

    control = CALIBRATE + f"set vth = {vth!r}\n" + MIDDLE + neighbour_sweeps()
    sample = run(folder, "sample", deck(header, netlist, root, control))
    base_out, gain = parse_calibration(sample)
    levels = thresholds(parse_codes(sample), base_out, gain)

    print(f"VTH placed at {vth:.5f} V on the mismatch-free channel")
    print(f"baseline {base_out:.5f} V, gain {gain * 1e6:.2f} uV/e- at the CSA output")
    for code, (kind, electrons) in sorted(levels.items()):
        print(f"code {code:2d}: {electrons:8.1f} e-" + ("" if kind == "trip" else f" ({kind} the sweep)"))
    for name, value in figures(levels).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, KeyError, OSError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
