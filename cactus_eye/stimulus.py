"""Test patterns and timing shared by the channel and offset benches and their post scripts."""

from dataclasses import dataclass

CHIP = 10e-9
# linear ramps of 1.25 ns and 0.625 ns are 1 ns and 0.5 ns from 10% to 90%
EDGE = 1.25e-9
CLOCK_EDGE = 0.625e-9
RAMP = 200e-9
RESET_DELAY = 200e-9

# channel bench: dark until calibration is done, then 2 us of preamble for the ambient loop
LIGHT_START = 3.0e-6
PREAMBLE_CHIPS = 200
PATTERN_START = LIGHT_START + PREAMBLE_CHIPS * CHIP
PATTERN_CHIPS = 254
PATTERN_END = PATTERN_START + PATTERN_CHIPS * CHIP
CHANNEL_STOP = PATTERN_END + 60e-9

# detector bench: one PRBS7 period about inn, after calibration and the wake delay
DETECTOR_START = 1.0e-6
DETECTOR_END = DETECTOR_START + PATTERN_CHIPS * CHIP

# offset bench
PULSE_WIDTH = 30e-9
PULSE_PERIOD = 50e-9


def prbs7():
    """One period of x^7 + x^6 + 1 from the all-ones state."""
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def manchester(bits):
    """A one is sent light then dark, a zero dark then light."""
    return [chip for bit in bits for chip in ((1, 0) if bit else (0, 1))]


def pattern_chips():
    return manchester(prbs7())


def light_chips():
    """Preamble of zeros, then the judged pattern, as levels from LIGHT_START."""
    return manchester([0] * (PREAMBLE_CHIPS // 2)) + pattern_chips()


def ramp_points(start, levels, period, edge=EDGE):
    """PWL corners of a level sequence whose changes are centred on the period boundaries."""
    points = [(0.0, 0)]
    previous = 0
    for index, level in enumerate(levels):
        if level != previous:
            middle = start + index * period
            points += [(middle - edge / 2, previous), (middle + edge / 2, level)]
            previous = level
    return points


def light_points():
    return ramp_points(LIGHT_START, light_chips() + [0], CHIP)


def detector_points():
    """Light chips at +1 and dark chips at -1, resting at 0 before and after the pattern."""
    levels = [2 * chip - 1 for chip in pattern_chips()]
    return ramp_points(DETECTOR_START, levels + [0], CHIP)


@dataclass(frozen=True)
class Pulse:
    start: float
    amplitude: float

    @property
    def stop(self):
        return self.start + PULSE_WIDTH


@dataclass(frozen=True)
class Phase:
    """One dark power-up of the offset bench and its test pulses."""

    name: str
    power_up: float
    first_pulse: float
    step: float
    largest: float

    @property
    def reset_release(self):
        return self.power_up + RAMP * 0.95 + RESET_DELAY

    def pulses(self):
        pairs = round(self.largest / self.step)
        pulses = []
        for pair in range(pairs):
            amplitude = (pair + 1) * self.step
            start = self.first_pulse + 2 * pair * PULSE_PERIOD
            pulses += [Pulse(start, amplitude), Pulse(start + PULSE_PERIOD, -amplitude)]
        return pulses

    @property
    def end(self):
        return self.pulses()[-1].start + PULSE_PERIOD


# done rises 2.65 us after each power-up; the chain settles from the release of cal within
# about 100 ns, and the ambient source stays off from then on
CALIBRATED = 2.9e-6

# The calibrated power-up comes first, so a run away from typical, where only
# the calibrated offset is judged, stops after it.
TRIMMED = Phase("cal", power_up=0.0, first_pulse=CALIBRATED, step=10e-9, largest=0.2e-6)
POWER_DOWN = TRIMMED.end
RAW = Phase("raw", power_up=POWER_DOWN + 1.0e-6, first_pulse=POWER_DOWN + 1.0e-6 + CALIBRATED, step=50e-9, largest=1.5e-6)
PHASES = (TRIMMED, RAW)
CAL_ONLY_STOP = TRIMMED.end + 50e-9
OFFSET_STOP = RAW.end + 50e-9


def pulse_points():
    points = [(0.0, 0.0)]
    for phase in PHASES:
        for pulse in phase.pulses():
            points += [(pulse.start - EDGE / 2, 0.0), (pulse.start + EDGE / 2, pulse.amplitude),
                       (pulse.stop - EDGE / 2, pulse.amplitude), (pulse.stop + EDGE / 2, 0.0)]
    return points


def step_points(events, edge, initial=0):
    """PWL corners of a signal that leaves each (time, level) event on a linear edge."""
    points, previous = [(0.0, initial)], initial
    for time, level in events:
        points += [(time, previous), (time + edge, level)]
        previous = level
    return points


def supply_points():
    return step_points([(0.0, 1), (POWER_DOWN, 0), (RAW.power_up, 1)], RAMP)[1:]


def reset_points():
    return step_points([(TRIMMED.reset_release, 1), (POWER_DOWN, 0), (RAW.reset_release, 1)], CLOCK_EDGE)


def single_reset_points():
    """The channel's one power-up at time 0."""
    return step_points([(TRIMMED.reset_release, 1)], CLOCK_EDGE)


def cal_en_points():
    return step_points([(0.0, 1), (POWER_DOWN + 0.5e-6, 0)], CLOCK_EDGE)
