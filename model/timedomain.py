import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import WORDS, tuning, usable_bands, word_frequency

LOCK_PPM = 100.0
FAST_CHOICES = (16, 32, 48, 64, 96, 128, 192, 256, 320, 384, 512)
CONFIRM_CYCLES = 512
NORMAL_CYCLES = 1024
LEAD_CYCLES = 4

NODE_WEIGHTS = [((node + 1) / 2, weight) for node, weight in zip(*np.polynomial.legendre.leggauss(8))]


class Unsettled(Exception):
    pass


@dataclass
class Result:
    reference: list = field(default_factory=list)
    feedback: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    control: list = field(default_factory=list)
    slips: int = 0
    control_peak: float = 0.0

    def offsets(self):
        return edge_offsets(self.reference, self.feedback)

    def cycle_frequencies(self):
        return np.diff(self.phase) / np.diff(self.reference)


class EventLoop:
    def __init__(self, params, band, word, control, offset=0.0):
        pump, filter = params["pump"], params["filter"]
        self.tref = 1 / params["reference_hz"]
        self.currents = (pump["current_a"], pump["fast_current_a"])
        self.resistances = (filter["r_ohm"], filter["r_fast_ohm"])
        self.c1, self.c2 = filter["c1_f"], filter["c2_f"]
        self.reset = pump["reset_s"]
        self.delay = params["feedback"]["delay_s"]
        self.tuning = tuning(params, band)
        self.word = word
        self.fast = False
        self.hold = False

        self.v1 = self.v2 = control
        self.up = self.down = False
        self.reset_end = None
        self.pending = []
        self.result = Result(control_peak=abs(control))

        # ring phase in ring cycles, placed so that the first feedback edge
        # comes at the given offset from the reference edge at time 0
        crossing = offset - self.delay
        self.time = min(-self.tref / 2, crossing - self.tref / 4)
        self.target = 0.0
        self.phase = -float(self.tuning(control)) * (crossing - self.time)

    def pump_current(self):
        if self.hold:
            return 0.0
        return 2 * self.currents[self.fast] * (int(self.up) - int(self.down))

    # v1 and v2 a step later, exact for the R, C1, C2 network
    def control_after(self, step, exp=np.exp):
        resistance = self.resistances[self.fast]
        if self.hold:
            return self.v1 * exp(-step / (resistance * self.c1)), 0 * step
        current = self.pump_current()
        total = self.c1 + self.c2
        charge = self.c1 * self.v1 + self.c2 * self.v2 + current * step
        settled = current * resistance * self.c1 / total
        across = settled
        if self.c2 > 0:
            ripple = resistance * self.c1 * self.c2 / total
            across = settled + (self.v2 - self.v1 - settled) * exp(-step / ripple)
        return (charge - self.c2 * across) / total, (charge + self.c1 * across) / total

    # v2 as a + b t + c exp(-rate t), the same sum as control_after
    def control_terms(self):
        if self.hold:
            return 0.0, 0.0, 0.0, 0.0
        resistance = self.resistances[self.fast]
        current = self.pump_current()
        total = self.c1 + self.c2
        settled = current * resistance * self.c1 / total
        start = (self.c1 * self.v1 + self.c2 * self.v2 + self.c1 * settled) / total
        if self.c2 == 0:
            return start, current / total, 0.0, 0.0
        ripple = resistance * self.c1 * self.c2 / total
        return start, current / total, self.c1 * (self.v2 - self.v1 - settled) / total, 1 / ripple

    # Gauss-Legendre over the step, written out in scalars because numpy's
    # call overhead on eight points costs more than the arithmetic
    def phase_gain(self, step):
        if step <= 0:
            return 0.0
        a, b, c, rate = self.control_terms()
        at, exp = self.tuning.at, math.exp
        total = 0.0
        for node, weight in NODE_WEIGHTS:
            t = step * node
            total += weight * at(a + b * t + c * exp(-rate * t))
        return step / 2 * total

    def advance(self, step, gain=None):
        if step <= 0:
            return
        self.phase += self.phase_gain(step) if gain is None else gain
        self.v1, self.v2 = self.control_after(step, math.exp)
        self.time += step
        self.result.control_peak = max(self.result.control_peak, abs(self.v2))

    # the ring phase is monotonic, so Newton from the chord converges in a few steps
    def crossing(self, span, gain):
        needed = self.target - self.phase
        step = span * needed / gain
        for _ in range(50):
            error = self.phase_gain(step) - needed
            if abs(error) < 1e-12:
                return step
            rate = self.tuning.at(self.control_after(step, math.exp)[1])
            step = min(max(step - error / rate, 0.0), span)
        return step

    def reference_edge(self):
        if self.hold:
            return
        if self.reset_end is not None or self.up:
            self.result.slips += 1
            return
        self.up = True
        self.start_reset()

    def feedback_edge(self):
        self.result.feedback.append(self.time)
        if self.hold:
            return
        if self.reset_end is not None or self.down:
            self.result.slips += 1
            return
        self.down = True
        self.start_reset()

    def start_reset(self):
        if self.up and self.down:
            if self.reset > 0:
                self.reset_end = self.time + self.reset
            else:
                self.up = self.down = False

    def apply(self, change):
        self.word = change.get("word", self.word)
        self.fast = change.get("fast", self.fast)
        hold = change.get("hold", self.hold)
        if hold and not self.hold:
            self.up = self.down = False
            self.reset_end = None
            self.v2 = 0.0
        # the divider is released with hold, on this reference edge
        if self.hold and not hold:
            self.pending = []
            self.target = self.phase + self.word / 8
        self.hold = hold

    # changes of word, fast and hold, keyed by the reference edge they apply at
    def run(self, cycles, changes=None):
        changes = changes or {}
        for edge in range(cycles + 1):
            self.until(edge * self.tref)
            self.reference(changes.get(edge, {}))
        self.until(cycles * self.tref + self.tref / 2)
        return self.result

    # ring crossings, the end of the PFD reset and feedback edges up to then
    def until(self, then):
        while True:
            events = [then]
            if self.pending:
                events.append(self.pending[0])
            if self.reset_end is not None:
                events.append(self.reset_end)
            end = min(events)

            span = end - self.time
            gain = self.phase_gain(span)
            if self.phase + gain >= self.target:
                self.advance(self.crossing(span, gain))
                self.pending.append(self.time + self.delay)
                self.target += self.word / 8
                continue
            self.advance(span, gain)
            self.time = end

            if self.reset_end is not None and self.time >= self.reset_end:
                self.up = self.down = False
                self.reset_end = None
            while self.pending and self.pending[0] <= self.time:
                self.pending.pop(0)
                self.feedback_edge()
            if end == then:
                return

    # the reference edge now, with the changes that apply at it
    def reference(self, change):
        release = self.hold and not change.get("hold", True)
        self.apply(change)
        self.result.reference.append(self.time)
        self.result.phase.append(self.phase)
        self.result.control.append(self.v2)
        # the PFD leaves reset just after the edge that releases hold
        if not release:
            self.reference_edge()


# nearest feedback edge minus each reference edge, as the loop bench takes it
def edge_offsets(reference, feedback):
    if not len(reference) or not len(feedback):
        raise ValueError(f"{len(reference)} reference and {len(feedback)} feedback edges")
    offsets = []
    index = 0
    for edge in reference:
        while index < len(feedback) - 1 and abs(feedback[index + 1] - edge) <= abs(feedback[index] - edge):
            index += 1
        offsets.append(feedback[index] - edge)
    return np.array(offsets)


def lock_control(params, band, word):
    return tuning(params, band).control_for(word_frequency(params, word))


# The pump already runs between the two edges when the feedback is late, so
# the starting phase is corrected until the first feedback edge lands exactly.
def placed(params, band, word, control, offset):
    shift = 0.0
    for _ in range(20):
        trial = EventLoop(params, band, word, control, offset)
        trial.phase += shift
        trial.run(1)
        error = trial.result.feedback[0] - offset
        if abs(error) < 1e-19:
            loop = EventLoop(params, band, word, control, offset)
            loop.phase += shift
            return loop
        shift += error * trial.tuning.at(control)
    raise ValueError(f"the first feedback edge does not settle at {offset} s")


def step(params, word, band, offset, cycles, control=None):
    if control is None:
        control = lock_control(params, band, word)
        if abs(control) > params["control_limit_v"]:
            raise ValueError(f"word {word} locks at {control:.3f} V on band {band}, beyond the control limit")
    return placed(params, band, word, control, offset).run(cycles).offsets()


# cycles from the edge first until every later cycle stays within LOCK_PPM
def settled_cycles(params, result, first, word):
    frequencies = result.cycle_frequencies()[first:]
    errors = 1e6 * (frequencies / word_frequency(params, word) - 1)
    outside = np.nonzero(np.abs(errors) > LOCK_PPM)[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if settled > len(errors) - CONFIRM_CYCLES:
        raise Unsettled(f"word {word}: not within {LOCK_PPM:g} ppm for {CONFIRM_CYCLES} cycles "
                        f"by cycle {len(errors)}")
    return settled


def relock(params, band, start, end, fast_cycles, after=None):
    after = after or (fast_cycles or NORMAL_CYCLES) + CONFIRM_CYCLES
    loop = EventLoop(params, band, start, lock_control(params, band, start))
    changes = {LEAD_CYCLES: {"word": end, "fast": fast_cycles > 0}}
    if fast_cycles:
        changes[LEAD_CYCLES + fast_cycles] = {"fast": False}
    result = loop.run(LEAD_CYCLES + after, changes)
    try:
        settled = settled_cycles(params, result, LEAD_CYCLES, end)
    except Unsettled as error:
        raise Unsettled(f"band {band}, {start} to {error}") from None
    return {"time_s": settled * loop.tref, "cycles": settled, "slips": result.slips,
            "control_peak_v": result.control_peak}


def acquire(params, band, word, fast_cycles):
    loop = EventLoop(params, band, word, 0.0)
    changes = {0: {"hold": True}, LEAD_CYCLES: {"hold": False, "fast": fast_cycles > 0}}
    if fast_cycles:
        changes[LEAD_CYCLES + fast_cycles] = {"fast": False}
    result = loop.run(LEAD_CYCLES + max(fast_cycles, 256) + CONFIRM_CYCLES, changes)
    try:
        settled = settled_cycles(params, result, LEAD_CYCLES, word)
    except Unsettled as error:
        raise Unsettled(f"acquisition on band {band}, {error}") from None
    return {"time_s": settled * loop.tref, "cycles": settled, "slips": result.slips,
            "control_peak_v": result.control_peak}


def widest_change(params):
    spans = {}
    for word in WORDS:
        for band in usable_bands(params, word):
            spans.setdefault(band, []).append(word)
    if not spans:
        raise ValueError("no band reaches any word")
    width = max(max(words) - min(words) for words in spans.values())
    if width == 0:
        raise ValueError("no band reaches two words")
    return [(band, min(words), max(words)) for band, words in sorted(spans.items())
            if max(words) - min(words) == width]


# The least fast mode length for which every widest change, both ways, stays
# within LOCK_PPM from the switch back on. A run of fast_cycles plus
# CONFIRM_CYCLES is unsettled exactly when it leaves the limit after the switch.
def relock_figures(params):
    changes = [(band, a, b) for band, low, high in widest_change(params) for a, b in ((low, high), (high, low))]
    for fast_cycles in FAST_CHOICES:
        try:
            runs = [relock(params, band, a, b, fast_cycles) for band, a, b in changes]
        except Unsettled:
            continue
        return fast_cycles, list(zip(changes, runs))
    raise Unsettled(f"no fast mode length of {FAST_CHOICES} settles within it")


def nearest_band(params, word):
    target = word_frequency(params, word)
    bands = [int(band) for band in params["ring"]["bands"]]
    return min(bands, key=lambda band: abs(tuning(params, band).at(0.0) - target))


# on the band whose centre is nearest, as the band search leaves it
def acquire_figures(params, fast_cycles):
    found = {}
    for word in WORDS:
        band = nearest_band(params, word)
        found[word] = band, acquire(params, band, word, fast_cycles)
    return found
