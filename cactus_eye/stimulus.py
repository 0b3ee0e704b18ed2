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

# then 1 us of dark and a second packet of 1 us at 2 uA, judged from 0.5 us after its first light
GAP = 1.0e-6
SECOND_START = PATTERN_END + GAP
SECOND_CHIPS = 100
SECOND_END = SECOND_START + SECOND_CHIPS * CHIP
SECOND_AMPLITUDE = 2e-6
SECOND_SETTLE = 0.5e-6
CHANNEL_STOP = SECOND_END + 60e-9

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


def last_light():
    """End of the last light chip of the judged packet."""
    chips = light_chips()
    return LIGHT_START + (len(chips) - chips[::-1].index(1)) * CHIP


def second_chips():
    return manchester(prbs7()[:SECOND_CHIPS // 2])


def second_points():
    return ramp_points(SECOND_START, second_chips() + [0], CHIP)


def second_judged():
    """The second packet's chips from SECOND_SETTLE after its first light, and the start of the first of them."""
    chips = second_chips()
    first_light = SECOND_START + chips.index(1) * CHIP
    skip = int(round((first_light + SECOND_SETTLE - SECOND_START) / CHIP))
    return chips[skip:], SECOND_START + skip * CHIP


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


@dataclass(frozen=True)
class Burst:
    """Manchester chips about zero mean whose peak-to-peak amplitude ramps chip by chip.

    A burst of light would lift its own mean, which thr follows a Rm Cm late, and the detector
    would see the lag as signal; drawn and sourced about zero, the mean stays put.
    """

    start: float
    chips: int
    lowest: float
    highest: float

    @property
    def stop(self):
        return self.start + self.chips * CHIP

    def amplitude(self, index):
        return self.lowest + (self.highest - self.lowest) * index / (self.chips - 1)

    def amplitude_at(self, moment):
        """Peak-to-peak amplitude of the chip running at a moment."""
        index = int((moment - self.start) // CHIP)
        if not 0 <= index < self.chips:
            raise ValueError("the moment lies outside the burst")
        return self.amplitude(index)

    def levels(self):
        chips = manchester(prbs7()[:self.chips // 2])
        return [self.amplitude(index) * (chip - 0.5) for index, chip in enumerate(chips)]


# done rises 2.65 us after each power-up; the chain settles from the release of cal within
# about 100 ns, and the ambient source stays off from then on
CALIBRATED = 2.9e-6

# The calibrated power-up comes first, so a run away from typical, where only
# the calibrated offset is judged, stops after it.
TRIMMED = Phase("cal", power_up=0.0, first_pulse=CALIBRATED, step=10e-9, largest=0.2e-6)
# the detector's level from one burst after the calibrated pulses
BURST = Burst(start=TRIMMED.end + 50e-9, chips=100, lowest=0.3e-6, highest=2.0e-6)
POWER_DOWN = BURST.stop + 50e-9
RAW = Phase("raw", power_up=POWER_DOWN + 1.0e-6, first_pulse=POWER_DOWN + 1.0e-6 + CALIBRATED, step=50e-9, largest=1.5e-6)
PHASES = (TRIMMED, RAW)
CAL_ONLY_STOP = POWER_DOWN
OFFSET_STOP = RAW.end + 50e-9


def pulse_points():
    points = [(0.0, 0.0)]
    for phase in PHASES:
        for pulse in phase.pulses():
            points += [(pulse.start - EDGE / 2, 0.0), (pulse.start + EDGE / 2, pulse.amplitude),
                       (pulse.stop - EDGE / 2, pulse.amplitude), (pulse.stop + EDGE / 2, 0.0)]
        if phase is TRIMMED:
            points += ramp_points(BURST.start, BURST.levels() + [0.0], CHIP)[1:]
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


# modes bench: en low from power-up to 1 us after done, a wake into light, a second shutdown and a dark wake;
# the light starts after the shutdown current is read, which is a dark figure
DONE = 2.65e-6
EN_RISE = DONE + 1.1e-6
WAKE_LIGHT_START = EN_RISE - 60e-9
WAKE_LIGHT_CHIPS = 156
WAKE_LIGHT_END = WAKE_LIGHT_START + WAKE_LIGHT_CHIPS * CHIP
EN_FALL = WAKE_LIGHT_END
DARK_WAKE = EN_FALL + 0.3e-6
# lit falls through the stretcher, a few tens of nanoseconds after en
GATE_DELAY = 50e-9


def wake_chips():
    return manchester((prbs7() * 2)[:WAKE_LIGHT_CHIPS // 2])


def wake_light_points():
    return ramp_points(WAKE_LIGHT_START, wake_chips() + [0], CHIP)


def en_points():
    return step_points([(EN_RISE, 1), (EN_FALL, 0), (DARK_WAKE, 1)], CLOCK_EDGE)
