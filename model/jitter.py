"""Random jitter estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the estimate combines the ring's impulse sensitivity from
charge kicks with .noise at held points of the cycle. Everything is worked
in time: a source's power spectral density of the output edge time in
s^2/Hz, one-sided. In these units the divider's gain is one, since a
reference edge that moves by dt moves the output edges by dt.

The ``noise`` section of a parameter set (SI units, one-sided densities):

``isf``
    ``frequency_hz`` of the ring, ``charge_c`` of each kick, ``phase``
    (cycles from the rising crossing of stage 0, 0 to 1, sorted) and
    ``delay_s_per_c``, the delay of the ring's edges per unit of charge
    kicked differentially across stage 0's outputs, at least 20 kicks.
``ring``
    ``stages``, ``phase`` of each held point of one stage's cycle,
    ``frequency_hz`` and ``current_a2_hz``, one spectrum a point, of the
    differential short-circuit noise current (i_p - i_n) / 2 at the stage's
    outputs.
``bias``
    ``frequency_hz``, ``current_a2_hz`` (the bias noise as an ib current
    into the ring's reference) and ``df_dib_hz_per_a``, the ring's
    frequency change per ampere of ib.
``pump``
    ``frequency_hz``, ``idle_a2_hz``, ``reset_a2_hz`` and ``up_a2_hz``: the
    differential noise current i_p - i_n that the filter takes from the
    pump and cmfb with both branches off, both on (the reset pulse) and UP
    alone, filter resistors excluded.
``filter``
    ``frequency_hz`` and ``current_a2_hz``: the filter resistors' part of
    the same current.
``edge``
    ``jitter_s``, the rms edge jitter of one CML gate (output noise voltage
    over the slope at the crossing), and ``gates``, the number of such
    gates between the reference and feedback inputs and the PFD.

The ring and bias are free-running sources and reach the output through
1 - H; pump, filter and edges are referred to the reference edge time and
reach it through H. H is the closed-loop response from the reference edge
time to the output edge time, unity at low offsets.
"""

import math

import numpy as np

LOW_HZ = 1e5
HIGH_HZ = 1e8
GRID_POINTS = 4001
SOURCES = ("ring", "bias", "pump", "filter", "reference")
MINIMUM_KICKS = 20


class NoiseError(ValueError):
    """A noise section that is missing, incomplete or not physical."""


def _array(section, name, key, positive=False, minimum=0.0):
    if key not in section:
        raise NoiseError(f"noise.{name} has no {key}")
    try:
        values = np.asarray(section[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"noise.{name}.{key} is not numeric") from error
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"noise.{name}.{key} is empty or not finite")
    if positive and np.any(values <= 0):
        raise NoiseError(f"noise.{name}.{key} has a value that is not positive")
    if not positive and np.any(values < minimum):
        raise NoiseError(f"noise.{name}.{key} has a negative value")
    return values


def _number(section, name, key):
    values = _array(section, name, key, positive=True)
    if values.ndim != 0:
        raise NoiseError(f"noise.{name}.{key} is not a single number")
    return float(values)


def _frequencies(section, name):
    frequency = _array(section, name, "frequency_hz", positive=True)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"noise.{name}.frequency_hz does not rise")
    if frequency[0] > LOW_HZ or frequency[-1] < HIGH_HZ:
        raise NoiseError(f"noise.{name}.frequency_hz does not span {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return frequency


def _spectrum(section, name, key, frequency):
    density = _array(section, name, key)
    if density.shape != frequency.shape:
        raise NoiseError(f"noise.{name}.{key} has {density.size} points for {frequency.size} frequencies")
    return density


def _part(noise, name):
    part = noise.get(name)
    if not isinstance(part, dict):
        raise NoiseError(f"the noise section has no {name}")
    return part


def section(params):
    """The parameter set's noise section, checked, as arrays."""
    noise = params.get("noise") if isinstance(params, dict) else None
    if not isinstance(noise, dict) or not noise:
        raise NoiseError("the parameter set has no noise section")
    result = {}

    isf = _part(noise, "isf")
    phase = _array(isf, "isf", "phase")
    delay = _array(isf, "isf", "delay_s_per_c", minimum=-np.inf)
    if phase.ndim != 1 or phase.shape != delay.shape:
        raise NoiseError("noise.isf phase and delay_s_per_c differ in length")
    if phase.size < MINIMUM_KICKS:
        raise NoiseError(f"noise.isf has {phase.size} kicks, fewer than {MINIMUM_KICKS}")
    if np.any(phase >= 1) or np.any(np.diff(phase) < 0):
        raise NoiseError("noise.isf.phase is not sorted within one cycle")
    result["isf"] = {"frequency_hz": _number(isf, "isf", "frequency_hz"),
                     "phase": phase, "delay_s_per_c": delay}

    ring = _part(noise, "ring")
    stages = _number(ring, "ring", "stages")
    if stages != int(stages):
        raise NoiseError("noise.ring.stages is not a whole number")
    frequency = _frequencies(ring, "ring")
    points = _array(ring, "ring", "phase")
    current = _array(ring, "ring", "current_a2_hz")
    if points.ndim != 1 or np.any(points >= 1) or np.any(np.diff(points) <= 0):
        raise NoiseError("noise.ring.phase is not a rising list within one cycle")
    if current.shape != (points.size, frequency.size):
        raise NoiseError(f"noise.ring.current_a2_hz is {current.shape}, "
                         f"expected {points.size} points of {frequency.size} frequencies")
    result["ring"] = {"stages": int(stages), "phase": points, "frequency_hz": frequency,
                      "current_a2_hz": current}

    bias = _part(noise, "bias")
    frequency = _frequencies(bias, "bias")
    sensitivity = _array(bias, "bias", "df_dib_hz_per_a", minimum=-np.inf)
    if sensitivity.ndim != 0:
        raise NoiseError("noise.bias.df_dib_hz_per_a is not a single number")
    result["bias"] = {"frequency_hz": frequency,
                      "current_a2_hz": _spectrum(bias, "bias", "current_a2_hz", frequency),
                      "df_dib_hz_per_a": float(sensitivity)}

    pump = _part(noise, "pump")
    frequency = _frequencies(pump, "pump")
    result["pump"] = {"frequency_hz": frequency}
    for key in ("idle_a2_hz", "reset_a2_hz", "up_a2_hz"):
        result["pump"][key] = _spectrum(pump, "pump", key, frequency)

    filter_part = _part(noise, "filter")
    frequency = _frequencies(filter_part, "filter")
    result["filter"] = {"frequency_hz": frequency,
                        "current_a2_hz": _spectrum(filter_part, "filter", "current_a2_hz", frequency)}

    edge = _part(noise, "edge")
    jitter = _array(edge, "edge", "jitter_s")
    gates = _array(edge, "edge", "gates")
    if jitter.ndim != 0 or gates.ndim != 0:
        raise NoiseError("noise.edge jitter_s and gates are not single numbers")
    result["edge"] = {"jitter_s": float(jitter), "gates": float(gates)}
    return result


def _loglog(frequency, density, offsets):
    """Density at the offsets, interpolated in log-log (zero stays zero)."""
    floor = np.finfo(float).tiny
    values = np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor)))
    result = np.exp(values)
    result[result <= floor * 10] = 0.0
    return result


def ring_psd(noise, offsets):
    """Free-running ring: output time PSD (s^2/Hz) from the stages' noise.

    The white part of each held point's current (its level at the ring
    frequency) is weighted by the sensitivity squared; the rest (flicker) is
    taken as one slow source whose cycle-weighted mean sets its weight.
    """
    isf = noise["isf"]
    ring = noise["ring"]
    phase = np.concatenate([isf["phase"] - 1, isf["phase"], isf["phase"] + 1])
    delay = np.tile(isf["delay_s_per_c"], 3)
    weight = np.interp(ring["phase"], phase, delay)
    carrier = np.array([isf["frequency_hz"]])
    white = np.array([_loglog(ring["frequency_hz"], point, carrier)[0] for point in ring["current_a2_hz"]])
    slow = np.array([np.maximum(_loglog(ring["frequency_hz"], point, offsets) - level, 0.0)
                     for point, level in zip(ring["current_a2_hz"], white)])
    white_term = np.mean(weight ** 2 * white)
    slow_term = np.mean(weight[:, None] * np.sqrt(slow), axis=0) ** 2
    return ring["stages"] * (white_term + slow_term) / (2 * np.pi * offsets) ** 2


def bias_psd(noise, offsets):
    """Free-running ring: output time PSD from the bias current's noise."""
    bias = noise["bias"]
    fraction = bias["df_dib_hz_per_a"] / noise["isf"]["frequency_hz"]
    current = _loglog(bias["frequency_hz"], bias["current_a2_hz"], offsets)
    return fraction ** 2 * current / (2 * np.pi * offsets) ** 2


def pump_input_psd(noise, params, offsets):
    """Pump and cmfb noise referred to the reference edge time (s^2/Hz)."""
    pump = noise["pump"]
    reference = float(params["reference_hz"])
    duty = float(params["pump"]["reset_s"]) * reference
    if not 0 < duty < 1:
        raise NoiseError(f"the reset pulse fills {duty:g} of the reference cycle")
    idle = _loglog(pump["frequency_hz"], pump["idle_a2_hz"], offsets)
    reset = _loglog(pump["frequency_hz"], pump["reset_a2_hz"], offsets)
    return (duty * reset + (1 - duty) * idle) * _charge_to_time(params) ** 2


def filter_input_psd(noise, params, offsets):
    """Filter resistors' noise referred to the reference edge time."""
    part = noise["filter"]
    return _loglog(part["frequency_hz"], part["current_a2_hz"], offsets) * _charge_to_time(params) ** 2


def edge_input_psd(noise, params, offsets):
    """Edge jitter of the reference path, PFD and feedback path, white over
    the reference's Nyquist band, referred to the reference edge time."""
    edge = noise["edge"]
    variance = edge["gates"] * edge["jitter_s"] ** 2
    return np.full_like(offsets, 2 * variance / float(params["reference_hz"]))


def _charge_to_time(params):
    """Reference time per unit differential current: a phase offset dt gives
    a differential charge of 2 Icp dt each reference cycle."""
    current = float(params["pump"]["current_a"])
    if not current > 0:
        raise NoiseError("the pump current is not positive")
    return 1.0 / (2 * current * float(params["reference_hz"]))


def loop_transfer(params, word):
    """Closed-loop response G / (1 + G) from model.loop at the word's lock
    point, with no drift, on the usable band whose control lies nearest the
    centre (the band that the search picks)."""
    try:
        from model import loop
        found = [case for case in loop.cases(params) if case["word"] == word and case["drift"] == 0.0]
    except (ImportError, AttributeError, KeyError) as error:
        raise NoiseError(f"no loop response from model.loop: {error}") from error
    if not found:
        raise NoiseError(f"no band reaches word {word}")
    case = min(found, key=lambda item: abs(item["control_v"]))
    response = loop.loop_at(params, case["kvco_hz_per_v"], case["ratio"])

    def transfer(frequency_hz):
        gain = np.asarray(response.open_loop(frequency_hz), dtype=complex)
        return gain / (1 + gain)
    return transfer


def integrate(offsets, density):
    """Integral of a one-sided density over the offsets (trapezoids)."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(offsets)))


def estimate(params, word, transfer=None, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Random jitter at the output for word W, by source.

    transfer is the closed-loop response H(f) from reference to output edge
    time; model.loop gives it when none is passed.
    """
    if not 32 <= int(word) <= 40 or int(word) != word:
        raise NoiseError(f"word {word} is outside 32 to 40")
    noise = section(params)
    if transfer is None:
        transfer = loop_transfer(params, word)
    offsets = np.geomspace(low_hz, high_hz, GRID_POINTS)
    response = np.asarray(transfer(offsets), dtype=complex)
    if response.shape != offsets.shape or not np.all(np.isfinite(response)):
        raise NoiseError("the loop transfer function gave no finite response")
    low_pass = np.abs(response) ** 2
    high_pass = np.abs(1 - response) ** 2

    psd = {
        "ring": ring_psd(noise, offsets) * high_pass,
        "bias": bias_psd(noise, offsets) * high_pass,
        "pump": pump_input_psd(noise, params, offsets) * low_pass,
        "filter": filter_input_psd(noise, params, offsets) * low_pass,
        "reference": edge_input_psd(noise, params, offsets) * low_pass,
    }
    variance = {name: integrate(offsets, density) for name, density in psd.items()}
    total = sum(variance.values())
    if not total > 0 or not math.isfinite(total):
        raise NoiseError("the estimate has no positive finite variance")
    carrier = word / 8 * float(params["reference_hz"])
    floor = np.finfo(float).tiny
    return {
        "jitter_ps": math.sqrt(total) * 1e12,
        "jitter_by_source_ps": {name: math.sqrt(value) * 1e12 for name, value in variance.items()},
        "share": {name: value / total for name, value in variance.items()},
        "offset_hz": offsets,
        "psd_s2_hz": psd,
        "phase_noise_dbc_hz": {name: 10 * np.log10(np.maximum(0.5 * (2 * np.pi * carrier) ** 2 * density, floor))
                               for name, density in psd.items()},
        "carrier_hz": carrier,
    }
