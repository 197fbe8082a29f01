"""Runs a case set of the logic testbench on Icarus and writes results.json.

python benches/logic/run.py --build FOLDER --cases logic|model [--rtl FOLDER] SET.json...

Exit status 0 means that results.json was written, whatever its checks found;
anything else means that the simulation could not run to its end.
"""
import argparse
import glob
import json
import os
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path[:0] = [ROOT, HERE]

from measure import failed_checks, figures, label  # noqa: E402
from model.analog import parameter_set, ring_start  # noqa: E402
from model.params import ParameterError  # noqa: E402

CASE_SETS = ("logic", "model")
SEED = 1


def named_sets(paths):
    entries = []
    for path in paths:
        params = parameter_set(path)
        entries.append({"name": params["corner"], "path": os.path.abspath(path),
                        "ring_s": ring_start(params)})
    names = [entry["name"] for entry in entries]
    for entry in entries:
        if names.count(entry["name"]) > 1:
            entry["name"] = os.path.splitext(os.path.basename(entry["path"]))[0]
    if len({entry["name"] for entry in entries}) != len(entries):
        raise ParameterError(f"parameter sets {paths} do not have distinct names")
    return entries


def simulate(build, rtl, config_path):
    from cocotb_tools.runner import get_runner

    sources = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not any(os.path.basename(source) == "serfrac_logic.sv" for source in sources):
        raise FileNotFoundError(f"no serfrac_logic.sv in {rtl}")
    runner = get_runner("icarus")
    runner.build(sources=sources + [os.path.join(HERE, "logic_bench.sv")], hdl_toplevel="logic_bench",
                 build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(build, "build.log"))
    runner.test(test_module="cases", hdl_toplevel="logic_bench", build_dir=build, test_dir=build, seed=SEED,
                extra_env={"LOGIC_CONFIG": config_path}, log_file=os.path.join(build, "sim.log"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", required=True)
    parser.add_argument("--cases", required=True, choices=CASE_SETS)
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    parser.add_argument("sets", nargs="+")
    arguments = parser.parse_args(argv)

    build = os.path.abspath(arguments.build)
    os.makedirs(build, exist_ok=True)
    try:
        entries = named_sets(arguments.sets)
    except ParameterError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    if arguments.cases == "model" and len(entries) != 1:
        print("run: the model set takes one parameter set", file=sys.stderr)
        return 1

    cases_path = os.path.join(build, "cases.json")
    results_path = os.path.join(build, "results.json")
    for path in (cases_path, results_path):
        if os.path.exists(path):
            os.unlink(path)
    config_path = os.path.join(build, "config.json")
    with open(config_path, "w") as file:
        json.dump({"case_set": arguments.cases, "sets": entries, "cases": cases_path}, file, indent=1)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        simulate(build, os.path.abspath(arguments.rtl), config_path)
    except (Exception, SystemExit) as error:
        print(f"run: the simulation did not run: {error} (see {build}/build.log and sim.log)", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    try:
        with open(cases_path) as file:
            cases = json.load(file)
        records = cases["records"]
        complete = cases["complete"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"run: no readable {cases_path} ({error})", file=sys.stderr)
        return 1
    if not complete:
        print(f"run: the case set stopped before its end (see {build}/sim.log)", file=sys.stderr)
        return 1

    found = {name: float(f"{value:.6g}") if isinstance(value, float) else value
             for name, value in figures(records, arguments.cases).items()}
    found["logic_cpu_s"] = round(cpu, 1)
    found["logic_wall_s"] = round(time.monotonic() - start, 1)
    failed = [{"case": label(record), "check": check["check"], "seen": check["seen"]}
              for record, check in failed_checks(records)]
    with open(results_path, "w") as file:
        json.dump({"case_set": arguments.cases, "sets": entries, "figures": found, "failed": failed,
                   "records": records}, file, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
