import argparse
import math
import sys

from model import loop, timedomain
from model.params import ParameterError, load


def show(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def figures(params):
    status = 0
    found = loop.figures(params)
    show("bandwidth_mhz", found["bandwidth_hz"] / 1e6)
    show("bandwidth_min_mhz", found["bandwidth_min_hz"] / 1e6)
    show("bandwidth_max_mhz", found["bandwidth_max_hz"] / 1e6)
    show("peaking_db", found["peaking_db"])
    show("phase_margin_deg", found["phase_margin_deg"])
    show("crossover_min_mhz", found["crossover_min_hz"] / 1e6)
    show("crossover_max_mhz", found["crossover_max_hz"] / 1e6)
    for name in ("slope_spread", "current_code_needed", "icp_r_v", "icp_r_centred_v", "zero_ratio", "pole_ratio"):
        show(name, found[name])
    for name in ("min", "max"):
        show(f"kvco_n_{name}_mhz_v", found[f"kvco_n_{name}_hz_per_v"] / 1e6)
    print(f"model: zero and pole ratios at the centre of the Kvco/N spread, "
          f"{found['kvco_n_centre_hz_per_v'] / 1e6:.1f} MHz/V", file=sys.stderr)
    print(f"model: {len(found['rows'])} cases of word, usable band and control point", file=sys.stderr)
    for label, row in (("least", min(found["rows"], key=lambda r: r["bandwidth_hz"])),
                       ("largest", max(found["rows"], key=lambda r: r["bandwidth_hz"]))):
        print(f"model: {label} bandwidth {row['bandwidth_hz'] / 1e6:.3f} MHz at word {row['word']}, "
              f"band {row['band']}, {row['control_v']:+.3f} V, drift {100 * row['drift']:+.0f}%", file=sys.stderr)

    try:
        fast_cycles, runs = timedomain.relock_figures(params)
    except timedomain.Unsettled as error:
        print(f"model: relock: {error}", file=sys.stderr)
        status = 1
    else:
        show("relock_us", max(run["time_s"] for _, run in runs) * 1e6)
        show("fast_cycles", fast_cycles)
        show("relock_slips", max(run["slips"] for _, run in runs))
        show("relock_control_peak_v", max(run["control_peak_v"] for _, run in runs))
        for (band, start, end), run in runs:
            print(f"model: relock band {band}, word {start} to {end}: {run['time_s'] * 1e6:.3f} us, "
                  f"{run['slips']} slips, control peak {run['control_peak_v']:.3f} V", file=sys.stderr)
        try:
            acquired = timedomain.acquire_figures(params, fast_cycles)
        except timedomain.Unsettled as error:
            print(f"model: {error}", file=sys.stderr)
            status = 1
        else:
            word = max(acquired, key=lambda w: acquired[w][1]["time_s"])
            band, run = acquired[word]
            show("acquire_us", run["time_s"] * 1e6)
            print(f"model: acquisition from hold is longest at word {word} on band {band}, "
                  f"{run['slips']} slips, control peak {run['control_peak_v']:.3f} V", file=sys.stderr)

    if "startup" in params:
        show("startup_us", params["startup"]["time_s"] * 1e6)
    if "noise" in params:
        status |= noise(params)
    else:
        print("model: no noise section, so no jitter estimate", file=sys.stderr)

    for section in ("pump", "filter", "feedback"):
        for key, value in params[section].items():
            show(f"fit_{section}_{key}", value)
    for band in sorted(params["ring"]["bands"], key=int):
        curve = loop.tuning(params, band)
        show(f"fit_band{band}_centre_ghz", curve.at(0.0) / 1e9)
        show(f"fit_band{band}_kvco_mhz_v", float(curve.slope(0.0)) / 1e6)
    for key, value in params.get("fit", {}).items():
        show(f"fit_{key}", value)
    for section, source in params.get("sources", {}).items():
        print(f"model: source of {section}: {source}", file=sys.stderr)
    return status


def noise(params):
    try:
        from model import jitter
    except ImportError as error:
        print(f"model: no jitter estimate: {error}", file=sys.stderr)
        return 1
    estimates = {word: jitter.estimate(params, word) for word in loop.WORDS}
    word = max(estimates, key=lambda w: estimates[w]["jitter_ps"])
    show("jitter_ps", estimates[word]["jitter_ps"])
    for source, share in sorted(estimates[word]["share"].items()):
        show(f"jitter_share_{source}_pct", 100 * share)
    return 0


def step(params, arguments):
    if str(arguments.band) not in params["ring"]["bands"]:
        raise ParameterError(f"band {arguments.band} is not in the parameter set")
    control = arguments.control_v
    if arguments.control_shift_v is not None:
        if control is not None:
            raise ParameterError("--control-v and --control-shift-v exclude each other")
        control = timedomain.lock_control(params, arguments.band, arguments.word) + arguments.control_shift_v
    offsets = timedomain.step(params, arguments.word, arguments.band, arguments.offset_s, arguments.cycles, control)
    for index, offset in enumerate(offsets):
        print(f"cycle {index} offset_s {offset:.6e}")
    return 0


def spur(params, arguments):
    from model import spur as tone
    levels = {word: tone.spur_dbc(params, arguments.offsets_s, word) for word in loop.WORDS}
    show("spur_dbc", max(levels.values()))
    for word, level in levels.items():
        show(f"spur_w{word}_dbc", level)
    return 0


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not finite")
    return value


def word(text):
    value = int(text)
    if value not in loop.WORDS:
        raise argparse.ArgumentTypeError(f"word {value} is outside 32 to 40")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("figures")
    command.add_argument("params")
    command = commands.add_parser("step")
    command.add_argument("params")
    command.add_argument("--word", type=word, required=True)
    command.add_argument("--band", type=int, required=True)
    command.add_argument("--offset-s", type=finite, required=True)
    command.add_argument("--cycles", type=int, required=True)
    command.add_argument("--control-v", type=finite)
    command.add_argument("--control-shift-v", type=finite)
    command = commands.add_parser("spur")
    command.add_argument("params")
    command.add_argument("--offsets-s", type=finite, nargs=8, required=True)
    arguments = parser.parse_args(argv)

    try:
        params = load(arguments.params)
        if arguments.command == "figures":
            return figures(params)
        if arguments.command == "step":
            if arguments.cycles < 1:
                raise ParameterError("--cycles must be at least 1")
            return step(params, arguments)
        return spur(params, arguments)
    except (ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
