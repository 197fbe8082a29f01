import argparse
import json
import math
import sys

import numpy as np

WORDS = range(32, 41)
FRACTIONAL_WORDS = range(33, 40)

# printed for a word or pattern with no tone, so that a figure is always a number
FLOOR_DBC = -300.0


class SpurError(ValueError):
    pass


def check_offsets(offsets_s):
    try:
        values = np.array([float(value) for value in offsets_s], dtype=float)
    except (TypeError, ValueError) as error:
        raise SpurError(f"offsets must be numbers in seconds: {error}") from None
    if values.shape != (8,):
        raise SpurError(f"{values.size} offsets given, one for each pointer value 0 to 7 needed")
    if not np.all(np.isfinite(values)):
        raise SpurError("an offset is not finite")
    # a phase error of a nanosecond is no phase-spacing error, and is most likely a value in ps
    if np.any(np.abs(values) > 1e-9):
        raise SpurError("an offset exceeds 1 ns; offsets are in seconds")
    return values


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or word not in WORDS:
        raise SpurError(f"word {word!r} is not one of 32 to 40")
    return int(word)


def reference_hz(params):
    try:
        value = float(params["reference_hz"])
    except (KeyError, TypeError, ValueError):
        raise SpurError("the parameter set has no reference_hz") from None
    if not math.isfinite(value) or value <= 0:
        raise SpurError(f"reference_hz {value} is not a positive frequency")
    return value


def tones(offsets_s, step, start=0):
    """Complex amplitudes c_m, m = 1 to L - 1, of the feedback edge's time error.

    The edge of cycle n carries the offset of pointer (start + n step) mod 8,
    which repeats every L = 8 / gcd(step, 8) cycles. Tone m sits at m f_ref / L
    and is a real sinusoid of peak 2 |c_m| seconds.
    """
    values = check_offsets(offsets_s)
    length = 8 // math.gcd(step % 8, 8)
    sequence = values[(start + step * np.arange(length)) % 8]
    spectrum = np.fft.fft(sequence - sequence.mean()) / length
    return [(m, spectrum[m]) for m in range(1, length)]


def loop_transfer(params, word, frequency_hz):
    """Closed-loop reference-to-output transfer H (unity at dc) of the word's
    lock point, on the band whose centre is nearest the word, as the band
    search picks it."""
    from model import loop
    target = loop.word_frequency(params, word)
    bands = loop.usable_bands(params, word)
    if not bands:
        raise SpurError(f"no band of the parameter set reaches word {word}")
    band = min(bands, key=lambda band: abs(math.log(float(loop.tuning(params, band)(0.0)) / target)))
    curve = loop.tuning(params, band)
    kvco = float(curve.slope(curve.control_for(target)))
    model = loop.loop_at(params, kvco, word / 8)
    gain = model.open_loop(frequency_hz)
    return gain / (1 + gain)


def word_spurs(params, offsets_s, word, transfer=None):
    """(frequency in Hz, sideband in dBc) of every fractional tone of a word."""
    word = check_word(word)
    values = check_offsets(offsets_s)
    fref = reference_hz(params)
    step = word % 8
    if step == 0:
        return []
    transfer = transfer or loop_transfer
    output = word / 8 * fref
    length = 8 // math.gcd(step, 8)
    result = []
    for m, amplitude in tones(values, step):
        frequency = m * fref / length
        gain = np.asarray(transfer(params, word, np.array([frequency])), dtype=complex).reshape(-1)
        if gain.size != 1 or not np.isfinite(gain[0]):
            raise SpurError(f"the loop transfer at {frequency:.4g} Hz is not one finite value")
        # narrowband: a peak phase deviation beta puts beta/2 in each sideband
        beta = 2 * math.pi * output * 2 * abs(amplitude) * abs(gain[0])
        result.append((frequency, 20 * math.log10(max(beta / 2, 10 ** (FLOOR_DBC / 20)))))
    return result


def spur_dbc(params, offsets_s, word, transfer=None):
    """Largest fractional sideband of a word in dBc, FLOOR_DBC where it has none."""
    levels = [level for _, level in word_spurs(params, offsets_s, word, transfer)]
    return max(levels, default=FLOOR_DBC)


def every_word(params, offsets_s, transfer=None):
    levels = {word: spur_dbc(params, offsets_s, word, transfer) for word in WORDS}
    worst = max(FRACTIONAL_WORDS, key=lambda word: levels[word])
    return worst, levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.spur", description="fractional spur from feedback edge offsets")
    parser.add_argument("params", help="parameter set (JSON)")
    parser.add_argument("--offsets-s", nargs="+", required=True, help="offsets of pointer values 0 to 7 in seconds")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.params) as file:
            params = json.load(file)
        worst, levels = every_word(params, arguments.offsets_s)
    except (OSError, ValueError, KeyError, TypeError, ImportError, AttributeError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"spur_dbc = {levels[worst]:.3f}")
    print(f"spur_word = {worst}")
    for word in WORDS:
        print(f"spur_w{word}_dbc = {levels[word]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
