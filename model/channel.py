import dataclasses

import numpy as np

ELECTRON = 1.602177e-19  # C
ARRIVAL = 20e-9  # s, as the sensor subcircuit
PULSE_EDGE = 0.3e-9
PULSE_TOP = 0.7e-9


@dataclasses.dataclass
class Csa:
    """One range of the CSA, in volts at its output and electrons at its input."""
    base: float  # V
    gain: float  # V/e-, small signal
    rise: float  # s, closed-loop time constant, first pole
    settle: float  # s, closed-loop time constant, second pole
    swing: float  # V, output swing at which the gain has halved
    weak_current: float  # e-/s, the feedback current's pull once the feedback device is off
    weak_voltage: float  # V, slope voltage of the feedback device in weak inversion

    def output(self, charge):
        """Output excursion (V) for the charge held on the feedback capacitor."""
        linear = self.gain * charge
        return linear / (1 + linear / self.swing)

    def charge(self, excursion):
        """Charge on the feedback capacitor that gives the output excursion."""
        return excursion / (self.gain * (1 - excursion / self.swing))

    # The feedback device is in weak inversion, so its pull saturates at the
    # feedback current above the baseline and grows exponentially under it.
    def weak_pull(self, excursion):
        return self.weak_current * -np.expm1(-max(excursion / self.weak_voltage, -30.0))


@dataclasses.dataclass
class Comparator:
    threshold: float  # e- at the CSA input, codes 7 and 8 averaged
    step: float  # e- a trim code
    delay: float  # s, decision to HIT's rise
    overdrive_charge: float  # e-.s, overdrive integral that the decision takes
    hold_shift: float  # e-, trip point lowered from HIT's rise to the reset
    raise_range1: float  # e-, trip point raised while the reset runs, range 1
    raise_range2: float  # e-, the same in range 2

    def trip(self, code):
        return self.threshold + (code - 7.5) * self.step


@dataclasses.dataclass
class Reset:
    delay: float  # s, HIT's rise to the reset current
    current: float  # e-/s
    release: float  # s, HIT's fall to the reset current steered away


@dataclasses.dataclass
class Channel:
    range1: Csa
    range2: Csa
    follower_base: float  # V
    follower_gain: float  # V/V
    comparator: Comparator
    reset: Reset
    enc: float  # e- rms, range 1 at the follower output
    crossing_rate: float  # Hz, Rice's zero-crossing rate of the output noise
    offset_sigma: float = 0.0  # e- rms, untrimmed threshold spread
    step_sigma: float = 0.0  # e- rms, spread of one trim step

    def csa(self, range_):
        return self.range1 if range_ == 1 else self.range2

    def raise_(self, range_):
        return self.comparator.raise_range1 if range_ == 1 else self.comparator.raise_range2

    def as_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, data):
        fields = dict(data)
        fields["range1"] = Csa(**fields["range1"])
        fields["range2"] = Csa(**fields["range2"])
        fields["comparator"] = Comparator(**fields["comparator"])
        fields["reset"] = Reset(**fields["reset"])
        return cls(**fields)


# SENSOR CURRENT
def hit_current(time, charge, arrival=ARRIVAL):
    """Electrons a second leaving the electrode: the sensor's trapezoid, whose area is the charge."""
    height = charge / (PULSE_TOP + PULSE_EDGE)
    rise = np.clip((time - arrival) / PULSE_EDGE, 0, 1)
    fall = np.clip((arrival + 2 * PULSE_EDGE + PULSE_TOP - time) / PULSE_EDGE, 0, 1)
    return height * np.minimum(rise, fall)


# CSA
def csa_transient(csa, time, charge, reset_on=None):
    """CSA output (V) on the time grid: the input integrates the hit less the
    weak pull and the reset current, and the output follows the integrated
    charge with the closed-loop lag. reset_on(step, time, excursion) returns
    the reset current in e-/s and may end the run early by returning None."""
    step = time[1] - time[0]
    first_lag = 1 - np.exp(-step / csa.rise)
    second_lag = 1 - np.exp(-step / csa.settle)
    current = hit_current(time, charge)
    output = np.empty_like(time)
    held = 0.0
    inner = 0.0
    excursion = 0.0
    for index, now in enumerate(time):
        output[index] = csa.base + excursion
        reset = 0.0 if reset_on is None else reset_on(index, now, excursion)
        held += (current[index] - csa.weak_pull(excursion) - reset) * step
        inner += (csa.output(held) - inner) * first_lag
        excursion += (inner - excursion) * second_lag
    return output


def time_grid(stop=80e-9, step=0.02e-9):
    return np.arange(0.0, stop, step)


def peak(csa, charge, stop=50e-9, step=0.02e-9):
    """Largest excursion (V) of a hit with the reset off."""
    time = time_grid(stop, step)
    return float(np.max(csa_transient(csa, time, charge)) - csa.base)


# WHOLE HIT WITH ITS RESET
@dataclasses.dataclass
class Hit:
    rises: list
    falls: list
    peak: float  # e- at the CSA output, from the baseline
    output: np.ndarray
    time: np.ndarray


def hit(channel, charge, range_=1, code=None, threshold=None, noise=None, stop=120e-9, step=0.02e-9):
    """A hit with the reset enabled. The comparator compares the CSA output,
    in electrons, to its trip point. noise is an optional array of threshold
    jitter (e-) on the time grid."""
    csa = channel.csa(range_)
    comparator = channel.comparator
    reset = channel.reset
    trip = threshold if threshold is not None else comparator.trip(7.5 if code is None else code)
    time = time_grid(stop, step)
    jitter = np.zeros_like(time) if noise is None else noise
    state = {"high": False, "decided": None, "rise": None, "fall": None, "integral": 0.0}
    rises, falls = [], []

    # The decision is taken once the overdrive integral reaches its charge,
    # and HIT rises a fixed delay later, so a slow small hit adds both.
    def reset_on(index, now, excursion):
        level = csa.charge(excursion) + jitter[index]
        high = state["high"]
        running = high and now >= state["rise"] + reset.delay
        released = not high and state["fall"] is not None and now < state["fall"] + reset.release
        if not high:
            if state["decided"] is None:
                overdrive = level - trip
                state["integral"] = state["integral"] + overdrive * step if overdrive > 0 else 0.0
                if state["integral"] >= comparator.overdrive_charge:
                    state["decided"] = now
            if state["decided"] is not None and now >= state["decided"] + comparator.delay:
                state.update(high=True, rise=now, decided=None, integral=0.0)
                rises.append(now)
        else:
            shifted = trip + (channel.raise_(range_) if running else -comparator.hold_shift)
            if level < shifted:
                state.update(high=False, fall=now, integral=0.0)
                falls.append(now)
        return reset.current if running or released else 0.0

    output = csa_transient(csa, time, charge, reset_on)
    excursions = output - csa.base
    return Hit(rises, falls, float(csa.charge(np.max(excursions))), output, time)


# FOLLOWER
def follower(channel, csa_output, range_=1):
    return channel.follower_base + channel.follower_gain * (csa_output - channel.csa(range_).base)
