import math
from dataclasses import dataclass

import numpy as np

from model.loop import Tuning, word_frequency
from model.params import ParameterError, load
from model.timedomain import CONFIRM_CYCLES, LOCK_PPM, EventLoop, Unsettled

TOGGLE_CYCLES = 8
LOGIC_DIVIDE = 4

def word_of(k, n5):
    return 32 + 8 * n5 + k


@dataclass(frozen=True)
class Outputs:
    bias_en: int = 0
    hold: int = 1
    run: int = 0
    fast: int = 0
    band: int = 0
    k: int = 0
    n5: int = 1
    load: int = 0


def parameter_set(path):
    params = load(path)
    if "startup" not in params:
        raise ParameterError(f"{path}: no startup section")
    return params


def ring_start(params):
    if "ring_s" not in params.get("startup", {}):
        raise ParameterError("the parameter set has no startup.ring_s")
    return params["startup"]["ring_s"]


def span_left_pct(params, band, word):
    curve = ring_curve(params, band)
    limit = params["control_limit_v"]
    target = word_frequency(params, word)
    return 100 * min(target / curve.at(-limit) - 1, 1 - target / curve.at(limit))


def ring_curve(params, band, scale=1.0):
    curve = params["ring"]["bands"][str(band)]
    return Tuning(curve["control_v"], [scale * frequency for frequency in curve["frequency_hz"]])


# Seconds from start until every later period stays within LOCK_PPM of the
# target, the periods after that confirming it. frequencies[n] is the mean of
# the period that starts at n periods.
def settling_time(frequencies, period, target_hz, start_s, confirm=CONFIRM_CYCLES):
    frequencies = np.asarray(frequencies, float)
    if not len(frequencies) or not period > 0 or not target_hz > 0:
        raise ValueError(f"{len(frequencies)} periods of {period} s against {target_hz} Hz")
    first = max(0, math.ceil(start_s / period - 1e-9))
    errors = 1e6 * (frequencies[first:] / target_hz - 1)
    outside = np.nonzero(~(np.abs(errors) <= LOCK_PPM))[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    if len(errors) - settled < confirm:
        raise Unsettled(f"not within {LOCK_PPM:g} ppm of {target_hz / 1e9:.6f} GHz for {confirm} periods "
                        f"by {len(frequencies) * period * 1e6:.3f} us")
    return (first + settled) * period - start_s


class Analog:
    def __init__(self, params, scale=1.0, dead=False):
        self.params = params
        self.tref = 1 / params["reference_hz"]
        self.ring_s = ring_start(params)
        self.curves = {int(band): ring_curve(params, band, scale) for band in params["ring"]["bands"]}
        self.dead = dead

        self.loop = EventLoop(params, 0, 40, 0.0)
        self.loop.tuning = self.curves[0]
        self.loop.apply({"hold": True})
        self.loop.until(0.0)

        self.edge = 0
        self.outputs = Outputs()
        self.word = 40
        self.ring_from = None
        self.divided = 0.0
        self.level = 0
        self.forced = None
        self.frequencies = []

    def time(self):
        return self.edge * self.tref

    def force(self, ring_hz):
        self.forced = ring_hz

    def release(self):
        self.forced = None

    def take(self, outputs):
        now = self.time()
        if outputs.bias_en and not self.outputs.bias_en:
            self.ring_from = now + self.ring_s
        if not outputs.bias_en:
            self.ring_from = None
        if outputs.band not in self.curves:
            raise ValueError(f"band {outputs.band} is not in the parameter set")
        self.loop.tuning = self.curves[outputs.band]
        if not outputs.run or outputs.load:
            self.word = word_of(outputs.k, outputs.n5)
        self.outputs = outputs
        return {"word": self.word, "fast": bool(outputs.fast), "hold": bool(outputs.hold or not outputs.run)}

    # One reference period from the edge now, with the logic's outputs applied
    # at that edge unless the reference has stopped. Returns the ring_div16
    # toggles inside the period as (time, level).
    def step(self, outputs=None, reference=True):
        start = self.time()
        end = start + self.tref
        if reference:
            change = self.take(outputs or self.outputs)
            self.loop.reference(change)
        elif outputs is not None:
            raise ValueError("the logic's outputs need a reference edge")
        before = self.loop.phase
        self.loop.until(end)
        gain = self.loop.phase - before
        self.edge += 1

        running = self.ring_from is not None and not self.dead and self.ring_from < end
        self.frequencies.append(gain / self.tref if running and self.ring_from <= start else 0.0)
        if not running:
            return []

        # the ring phase is taken as linear inside one period, which moves an
        # edge by far less than the 12.8 ns that a count can resolve
        begin = max(start, self.ring_from)
        if self.forced is None:
            divided = gain * (end - begin) / self.tref
        else:
            divided = self.forced * (end - begin)
        toggles = []
        count = math.floor(self.divided / TOGGLE_CYCLES) + 1
        while count * TOGGLE_CYCLES <= self.divided + divided:
            when = begin + (count * TOGGLE_CYCLES - self.divided) / divided * (end - begin)
            self.level = count % 2
            toggles.append((when, self.level))
            count += 1
        self.divided += divided
        return toggles

    def settled_after(self, start_s, word):
        return settling_time(self.frequencies, self.tref, word_frequency(self.params, word), start_s)

    def control(self):
        return self.loop.v2

    def frequency(self):
        return self.frequencies[-1] if self.frequencies else 0.0

