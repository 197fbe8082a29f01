import bisect
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

WORDS = range(32, 41)
BANDWIDTH_LIMITS_HZ = (2.5e6, 7.5e6)
CROSSOVER_LIMITS_HZ = (3.1e6, 5.1e6)
SLOPE_SPREAD_LIMIT = 1.6
DRIFT = 0.04


# a monotone cubic between the measured points, straight on with the end
# slopes beyond them
class Tuning:
    def __init__(self, control, frequency):
        self.control = np.asarray(control, float)
        self.frequency = np.asarray(frequency, float)
        curve = PchipInterpolator(self.control, self.frequency)
        self.low, self.high = float(self.control[0]), float(self.control[-1])
        self.end_slopes = curve.derivative()([self.low, self.high])
        # one straight piece either side of the cubic ones, evaluated here
        # because the interpolator's own call costs more than the sum
        below = [0, 0, self.end_slopes[0], self.frequency[0]]
        above = [0, 0, self.end_slopes[1], self.frequency[-1]]
        self.coefficients = np.column_stack((below, curve.c, above))
        self.starts = np.concatenate(([self.low], self.control))
        self.breaks = list(self.control)
        self.pieces = [tuple(column) for column in self.coefficients.T]

    def __call__(self, control):
        control = np.asarray(control, float)
        index = np.searchsorted(self.control, control, side="right")
        dx = control - self.starts[index]
        c = self.coefficients[:, index]
        return ((c[0] * dx + c[1]) * dx + c[2]) * dx + c[3]

    def at(self, control):
        index = bisect.bisect_right(self.breaks, control)
        a, b, c, d = self.pieces[index]
        dx = control - self.starts[index]
        return ((a * dx + b) * dx + c) * dx + d

    def slope(self, control):
        control = np.asarray(control, float)
        index = np.searchsorted(self.control, control, side="right")
        dx = control - self.starts[index]
        c = self.coefficients[:, index]
        return (3 * c[0] * dx + 2 * c[1]) * dx + c[2]

    def control_for(self, frequency):
        span = self.high - self.low
        low, high = self.low - 4 * span, self.high + 4 * span
        if not self.at(low) <= frequency <= self.at(high):
            raise ValueError(f"{frequency / 1e9:.4f} GHz is beyond the tuning curve from "
                             f"{self.frequency[0] / 1e9:.4f} to {self.frequency[-1] / 1e9:.4f} GHz")
        return brentq(lambda v: self.at(v) - frequency, low, high, xtol=1e-12)


def tuning(params, band):
    curve = params["ring"]["bands"][str(band)]
    return Tuning(curve["control_v"], curve["frequency_hz"])


def word_frequency(params, word):
    return word / 8 * params["reference_hz"]


@dataclass
class Loop:
    current: float
    resistance: float
    c1: float
    c2: float
    kvco: float
    ratio: float
    delay: float = 0.0

    # per side: R in series with C1, C2 across the pair
    def impedance(self, s):
        return (1 + s * self.resistance * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.ripple_time()))

    def ripple_time(self):
        return self.resistance * self.c1 * self.c2 / (self.c1 + self.c2)

    def zero_hz(self):
        return 1 / (2 * math.pi * self.resistance * self.c1)

    def pole_hz(self):
        return math.inf if self.c2 == 0 else 1 / (2 * math.pi * self.ripple_time())

    # the pump drives both sides, so the control is 2 Icp Z theta / 2 pi
    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        forward = 2 * self.current * self.kvco * self.impedance(s) / s
        return forward * np.exp(-s * self.delay) / self.ratio

    def closed(self, frequency):
        gain = self.open_loop(frequency)
        return np.abs(gain) / np.abs(1 + gain)

    def grid(self):
        scale = 2 * self.current * self.resistance * abs(self.kvco) / self.ratio / (2 * math.pi)
        return np.geomspace(scale / 1e3, scale * 1e3, 1201)

    def crossover(self):
        grid = self.grid()
        magnitude = np.log(np.abs(self.open_loop(grid)))
        below = np.nonzero(magnitude < 0)[0]
        if not len(below) or below[0] == 0:
            raise ValueError("loop gain has no crossover on the grid")
        index = below[0]
        return brentq(lambda f: math.log(abs(self.open_loop(f))), grid[index - 1], grid[index], xtol=1e-6)

    def phase_margin(self):
        angle = math.degrees(np.angle(self.open_loop(self.crossover())))
        if angle > 0:
            angle -= 360
        return 180 + angle

    def bandwidth(self):
        grid = self.grid()
        level = 1 / math.sqrt(2)
        above = np.nonzero(self.closed(grid) >= level)[0]
        if not len(above) or above[-1] == len(grid) - 1:
            raise ValueError("closed loop has no -3 dB point on the grid")
        index = above[-1]
        return brentq(lambda f: float(self.closed(f)) - level, grid[index], grid[index + 1], xtol=1e-6)

    def peaking_db(self):
        grid = self.grid()
        response = self.closed(grid)
        index = int(np.argmax(response))
        if index == 0:
            return 0.0
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        best = minimize_scalar(lambda f: -float(self.closed(f)), bounds=(low, high), method="bounded",
                               options={"xatol": low * 1e-9})
        return max(0.0, 20 * math.log10(max(-best.fun, response[index])))


def loop_at(params, kvco, ratio, fast=False):
    pump, filter = params["pump"], params["filter"]
    return Loop(current=pump["fast_current_a" if fast else "current_a"],
                resistance=filter["r_fast_ohm" if fast else "r_ohm"],
                c1=filter["c1_f"], c2=filter["c2_f"], kvco=kvco, ratio=ratio,
                delay=params["feedback"]["delay_s"])


def usable_bands(params, word):
    limit = params["control_limit_v"]
    target = word_frequency(params, word)
    bands = []
    for band in sorted(params["ring"]["bands"], key=int):
        low, high = tuning(params, band)([-limit, limit])
        if low <= target <= high:
            bands.append(int(band))
    return bands


# the lock point of every word on every usable band, and where a drift of the
# tuning curve by DRIFT either way moves it, clipped to the control limit
def cases(params):
    limit = params["control_limit_v"]
    found = []
    for word in WORDS:
        target = word_frequency(params, word)
        for band in usable_bands(params, word):
            curve = tuning(params, band)
            low, high = curve.at(-limit), curve.at(limit)
            for drift in (0.0, DRIFT, -DRIFT):
                moved = target / (1 + drift)
                control = -limit if moved <= low else limit if moved >= high else curve.control_for(moved)
                kvco = (1 + drift) * float(curve.slope(control))
                found.append({"word": word, "band": band, "drift": drift, "control_v": control,
                              "kvco_hz_per_v": kvco, "ratio": word / 8})
    if not found:
        raise ValueError("no band reaches any word")
    return found


# furthest outside or nearest to either limit
def worst(values, low, high):
    return min(values, key=lambda value: min(value - low, high - value))


# crossover at the geometric centre of its limits, by scaling the pump current
def centred_icp_r(params, gain_per_ratio):
    base = loop_at(params, gain_per_ratio, 1.0)
    target = math.sqrt(CROSSOVER_LIMITS_HZ[0] * CROSSOVER_LIMITS_HZ[1])
    scale = brentq(lambda x: replace(base, current=x * base.current).crossover() - target, 1e-3, 1e3, xtol=1e-9)
    return scale * base.current * base.resistance


def figures(params):
    rows = []
    for case in cases(params):
        loop = loop_at(params, case["kvco_hz_per_v"], case["ratio"])
        rows.append(dict(case, bandwidth_hz=loop.bandwidth(), peaking_db=loop.peaking_db(),
                         crossover_hz=loop.crossover(), phase_margin_deg=loop.phase_margin()))

    bandwidths = [row["bandwidth_hz"] for row in rows]
    gains = [row["kvco_hz_per_v"] / row["ratio"] for row in rows]
    if min(gains) <= 0:
        raise ValueError("a tuning slope is not positive")
    centre = math.sqrt(min(gains) * max(gains))
    typical = loop_at(params, centre, 1.0)
    spread = max(gains) / min(gains)
    return {
        "rows": rows,
        "bandwidth_hz": worst(bandwidths, *BANDWIDTH_LIMITS_HZ),
        "bandwidth_min_hz": min(bandwidths),
        "bandwidth_max_hz": max(bandwidths),
        "peaking_db": max(row["peaking_db"] for row in rows),
        "phase_margin_deg": min(row["phase_margin_deg"] for row in rows),
        "crossover_min_hz": min(row["crossover_hz"] for row in rows),
        "crossover_max_hz": max(row["crossover_hz"] for row in rows),
        "slope_spread": spread,
        "kvco_n_min_hz_per_v": min(gains),
        "kvco_n_max_hz_per_v": max(gains),
        "kvco_n_centre_hz_per_v": centre,
        "current_code_needed": int(spread > SLOPE_SPREAD_LIMIT),
        "icp_r_v": params["pump"]["current_a"] * params["filter"]["r_ohm"],
        "icp_r_centred_v": centred_icp_r(params, centre),
        "zero_ratio": typical.crossover() / typical.zero_hz(),
        "pole_ratio": typical.pole_hz() / typical.crossover(),
    }
