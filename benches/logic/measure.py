import collections
import math

from model.loop import tuning, word_frequency

BLANK_CYCLES = 128
DETECT_CYCLES = 512
LOL_LIMIT_CYCLES = DETECT_CYCLES * 2 + 8
COLDSTART_LIMIT_S = 5e-6
SPAN_LEFT_PCT = 4.0

FIELDS = (("prdata", 8), ("pready", 1), ("pslverr", 1), ("locked", 1), ("lol", 1), ("cal_fail", 1),
          ("band", 3), ("k", 3), ("n5", 1), ("load", 1), ("hold", 1), ("fast", 1), ("run", 1), ("bias_en", 1))
WIDTH = sum(width for _, width in FIELDS)
RESET_VALUES = {"prdata": 0, "pready": 1, "pslverr": 0, "locked": 0, "lol": 0, "cal_fail": 0, "band": 0,
                "k": 0, "n5": 1, "load": 0, "hold": 1, "fast": 0, "run": 0, "bias_en": 0}

Sample = collections.namedtuple("Sample", [name for name, _ in FIELDS] + ["cycle", "unknown"])



def field_shifts():
    shifts, position = [], WIDTH
    for _, width in FIELDS:
        position -= width
        shifts.append((position, (1 << width) - 1))
    return shifts


SHIFTS = field_shifts()


# one sample of the gathered outputs, with a mask of the bits that are x or z
def decode(text, cycle):
    unknown = 0
    if text.strip("01"):
        bits = ["1" if bit not in "01" else "0" for bit in text]
        unknown = int("".join(bits), 2)
        text = "".join(bit if bit in "01" else "0" for bit in text)
    value = int(text, 2)
    return Sample(*[(value >> shift) & mask for shift, mask in SHIFTS], cycle, unknown)


# the field names of the bits in a mask of unknown bits
def unknown_fields(mask):
    names = []
    for (name, _), (shift, field) in zip(FIELDS, SHIFTS):
        if (mask >> shift) & field:
            names.append(name)
    return names


# The band whose centre is nearest the target, and a neighbour when the
# midpoint of the two centres lies within one search count of the target.
def band_choices(params, word):
    target = word_frequency(params, word)
    counts = {int(band): 2 * word * float(tuning(params, band).at(0.0)) / target for band in params["ring"]["bands"]}
    if not counts:
        raise ValueError("no bands")
    nearest = min(counts, key=lambda band: (abs(counts[band] - 2 * word), band))
    choices = {nearest}
    for neighbour in (nearest - 1, nearest + 1):
        if neighbour in counts and abs((counts[nearest] + counts[neighbour]) / 2 - 2 * word) <= 1:
            choices.add(neighbour)
    return choices


def flag_latency_cycles(error_s, flag_s, logic_period_s):
    if flag_s is None:
        return None
    return (flag_s - error_s) / logic_period_s


# A flag counts from the error's start up to the end of the first full window.
def flagged_in_time(error_s, flag_s, logic_period_s, limit=LOL_LIMIT_CYCLES):
    latency = flag_latency_cycles(error_s, flag_s, logic_period_s)
    return latency is not None and 0 <= latency <= limit + 1e-9


# The load sequence of a word write accepted at the rising edge of cycle
# accepted, whose sample is the first cycle after that edge: k and n5 new in
# that cycle, load high in the next for exactly one cycle, and k and n5 held
# through load and the cycle after it.
def load_sequence_errors(samples, accepted, old, new):
    if accepted < 1 or accepted + 3 >= len(samples):
        return [f"the trace from cycle {accepted - 1} to {accepted + 3} is not complete"]
    cycles = range(accepted - 1, accepted + 4)
    word = {cycle: 32 + 8 * samples[cycle].n5 + samples[cycle].k for cycle in cycles}
    errors = []
    if word[accepted - 1] != old:
        errors.append(f"word {word[accepted - 1]} before the write, {old} expected")
    held = [word[cycle] for cycle in range(accepted, accepted + 3)]
    if held != [new] * 3:
        errors.append(f"word {held} from the first cycle after the write to the cycle after load, "
                      f"{[new] * 3} expected")
    pattern = [samples[cycle].load for cycle in cycles]
    if pattern != [0, 0, 1, 0, 0]:
        errors.append(f"load {pattern} from the cycle before the write, [0, 0, 1, 0, 0] expected")
    return errors


# Over a whole trace: every load lasts one cycle with k and n5 steady from the
# cycle before it to the cycle after, and every change of k or n5 while run is
# high is followed by load.
def load_protocol_errors(samples):
    errors = []
    for earlier, sample, later in zip(samples, samples[1:], samples[2:]):
        if sample.load and not earlier.load:
            if later.load:
                errors.append(f"load high for more than one cycle from cycle {sample.cycle}")
            words = [(item.n5, item.k) for item in (earlier, sample, later)]
            if len(set(words)) != 1:
                errors.append(f"k and n5 move around the load of cycle {sample.cycle}")
        if earlier.run and sample.run and (sample.k, sample.n5) != (earlier.k, earlier.n5) and not later.load:
            errors.append(f"k and n5 change at cycle {sample.cycle} with no load after")
    return errors


# k and n5 must not change at the edge where run rises, which would give
# the word register a new word with no load.
def run_rise_errors(samples):
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples")
    errors = []
    for earlier, sample in zip(samples, samples[1:]):
        if sample.run and not earlier.run and (sample.k, sample.n5) != (earlier.k, earlier.n5):
            errors.append(f"k and n5 change at cycle {sample.cycle}, where run rises")
    return errors


# Searches begun in a trace, each seen as its first trial (band 4 with hold
# and bias_en high, outside FAIL) after a cycle that was not. A restart inside
# the first trial is not told apart from the search it restarts.
def search_starts(samples):
    if not samples:
        raise ValueError("no samples")

    def trial(sample):
        return sample.bias_en and sample.hold and not sample.cal_fail and sample.band == 4

    return sum(trial(sample) and not trial(earlier) for earlier, sample in zip(samples, samples[1:])) + \
        int(trial(samples[0]))


# the largest value and its key, the lowest key on a tie
def worst(values):
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not a number")
    key = min(values, key=lambda key: (-values[key], key))
    return key, values[key]


def least(values):
    key, value = worst({key: -value for key, value in values.items()})
    return key, -value


def failed_checks(records):
    return [(record, check) for record in records for check in record["checks"] if not check["passed"]]


def label(record):
    parts = [record["case"], record["set"]]
    if "word" in record:
        parts.append(f"W={record['word']}")
    if record.get("variant"):
        parts.append(record["variant"])
    return " ".join(str(part) for part in parts)


# figures of the records; a figure whose cases did not all finish is left out
def figures(records, case_set):
    found = {"failures": len(failed_checks(records)), "cases_run": len(records),
             "cases_unfinished": sum(not record["finished"] for record in records)}
    sets = sorted({record["set"] for record in records})

    def per_word(case, name, set_name):
        chosen = [record for record in records if record["case"] == case and record["set"] == set_name]
        if not chosen or not all(record["finished"] and name in record["values"] for record in chosen):
            return None
        return {record["word"]: record["values"][name] for record in chosen}

    def lol_counts(set_name):
        chosen = [record for record in records if record["case"] == "lol" and record["set"] == set_name]
        if not chosen or not all("missed" in record["values"] and "false" in record["values"] for record in chosen):
            return None
        return (sum(record["values"]["missed"] for record in chosen),
                sum(record["values"]["false"] for record in chosen))

    if case_set == "model":
        if len(sets) != 1:
            raise ValueError(f"the model set runs on one parameter set, not {sets}")
        name = sets[0]
        times = per_word("coldstart", "coldstart_us", name)
        if times:
            found["coldstart_word"], found["coldstart_us"] = worst(times)
        spans = per_word("coldstart", "span_left_pct", name)
        if spans:
            _, found["search_span_left_pct"] = least(spans)
        counts = lol_counts(name)
        if counts:
            found["lol_missed"], found["lol_false"] = counts
        return found

    found["cal_fail_flagged"] = sum(bool(record["values"].get("flagged")) for record in records
                                    if record["case"] == "cal_fail")
    resets = [record for record in records if record["case"] == "reset" and "unknown_outputs" in record["values"]]
    if resets:
        found["unknown_outputs"] = max(record["values"]["unknown_outputs"] for record in resets)
    for name in sets:
        times = per_word("coldstart", "coldstart_us", name)
        if times:
            found[f"coldstart_word_{name}"], found[f"coldstart_us_{name}"] = worst(times)
        spans = per_word("coldstart", "span_left_pct", name)
        if spans:
            _, found[f"search_span_left_pct_{name}"] = least(spans)
        counts = lol_counts(name)
        if counts:
            found[f"lol_missed_{name}"], found[f"lol_false_{name}"] = counts
        relocks = [record["values"]["relock_us"] for record in records
                   if record["case"] == "relock" and record["set"] == name and "relock_us" in record["values"]]
        if relocks:
            found[f"relock_us_{name}"] = max(relocks)
        stalls = [record["values"]["stall_ring_cycles"] for record in records
                  if record["case"] == "stall" and record["set"] == name and "stall_ring_cycles" in record["values"]]
        if stalls:
            found[f"stall_ring_cycles_{name}"] = max(stalls)
    return found
