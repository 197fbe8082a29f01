import contextlib
import copy
import json
import os
import random
import traceback

import cocotb
from cocotb.triggers import Timer

from harness import (AUTO_RECAL, BAND, BAND_FORCE, COUNT_HI, COUNT_LO, CTRL, ENABLE, FAIL, STATUS, WORD, Harness,
                     Timeout)
from measure import (BLANK_CYCLES, COLDSTART_LIMIT_S, DETECT_CYCLES, LOL_LIMIT_CYCLES, RESET_VALUES, SPAN_LEFT_PCT,
                     WIDTH, band_choices, decode, flag_latency_cycles, flagged_in_time, label, load_protocol_errors,
                     load_sequence_errors, run_rise_errors, search_starts, unknown_fields)
from model.analog import parameter_set, span_left_pct, word_of
from model.loop import tuning, usable_bands, word_frequency
from model.timedomain import Unsettled, nearest_band, widest_change

WORDS = range(32, 41)
BIAS_CYCLES = 24
BIAS_FORCE_CYCLES = 64
SETTLE_CYCLES = 8
COUNT_CYCLES = 64
SEARCH_CYCLES = 3 * (8 + 64)
COLDSTART_CYCLES = 24 + 4 * (8 + 64) + BLANK_CYCLES + 3 * DETECT_CYCLES
RELOCK_CYCLES = BLANK_CYCLES + 3 * DETECT_CYCLES
CAL_FAIL_CYCLES = 24 + 3 * (4 * (8 + 64) + BLANK_CYCLES + 2 * DETECT_CYCLES)
CAL_FAIL_SEARCHES = 4
STALL_RING_CYCLES = 20
LOL_ERROR = 0.005
ERROR_LEAD_CYCLES = 64
REPEAT_WINDOWS = 4
ALIGNED_CYCLES = 2048
OFFSET_SEED = 1
SEARCH_PHASES = 16
# reference periods, 150.4 to 262.4 ns one period apart
STOP_PERIODS = range(47, 83)
GAP_PERIODS = 125
SHORT_GAP_PERIODS = 47
RELEASE_CYCLES = 8


class Record:
    def __init__(self, case, set_name, **labels):
        self.data = {"case": case, "set": set_name, **labels, "finished": False, "checks": [], "values": {}}

    def check(self, what, passed, seen=""):
        self.data["checks"].append({"check": what, "passed": bool(passed), "seen": str(seen)})
        return bool(passed)

    def value(self, name, value):
        self.data["values"][name] = value


class Bench:
    def __init__(self, dut, sets, records):
        self.dut = dut
        self.sets = sets
        self.records = records

    def params(self, name):
        return self.sets[name]

    # A case runs to its end or to its first timeout or error, which is then
    # its failed check; either way the checks on its whole trace follow.
    async def case(self, record, body, *arguments, **options):
        harness = None

        @contextlib.asynccontextmanager
        async def running(params, scale=1.0, dead=False, reset_cycles=4):
            nonlocal harness
            harness = Harness(self.dut, params, scale, dead)
            await harness.start(reset_cycles)
            try:
                yield harness
            finally:
                harness.stop()

        try:
            await body(self, record, running, *arguments, **options)
            record.data["finished"] = True
        except (Timeout, Unsettled) as error:
            record.check("case finished", False, error)
        except Exception as error:
            record.check("case finished", False, f"{type(error).__name__}: {error}")
            cocotb.log.error(traceback.format_exc())
        if harness is not None:
            trace_checks(harness, record)
        self.records.append(record.data)
        failed = sum(not check["passed"] for check in record.data["checks"])
        cocotb.log.info("%s: %s, %d failed checks", label(record.data),
                        "finished" if record.data["finished"] else "not finished", failed)


def trace_checks(harness, record):
    if record.data["case"] != "reset":
        record.check("outputs known after reset", not harness.unknown_mask,
                     f"x or z on {unknown_fields(harness.unknown_mask)}")
    time_s = harness.params["startup"]["time_s"]
    for cycle, since in harness.releases:
        seen = "no rise of bias_en before it" if since is None else \
            f"hold fell {since * harness.cycle_time(1) * 1e6:.3f} us after bias_en rose (cycle {cycle})"
        record.check("hold released no earlier than startup.time_s after bias_en", since is not None and
                     since * harness.cycle_time(1) >= time_s, f"{seen}, startup.time_s {time_s * 1e6:.3f} us")
    record.check("prdata and pslverr 0 and pready 1 with psel low", not harness.idle_errors,
                 f"{len(harness.idle_errors)} cycles from cycle {harness.idle_errors[:1]}")
    errors = load_protocol_errors(harness.trace)
    record.check("k and n5 steady from the cycle before load to the cycle after", not errors, "; ".join(errors[:3]))


async def after_reset(harness):
    await harness.until(lambda sample: sample.cycle >= 8, 16, "reset release")


async def written(record, harness, address, data, refused=False):
    transfer = await harness.write(address, data)
    record.check(f"write {data} to {address} {'refused' if refused else 'accepted'}", transfer.pslverr == refused,
                 f"pslverr {transfer.pslverr}")
    return transfer


async def read(record, harness, address):
    transfer = await harness.read(address)
    record.check(f"read of {address} not refused", not transfer.pslverr, f"pslverr {transfer.pslverr}")
    return transfer.prdata


def release_after(harness, cycle):
    for sample in harness.trace[cycle:]:
        if not sample.hold:
            return sample.cycle
    return None


# cold start

# WORD, then CTRL with enable, then LOCKED; returns the enable and lock cycles
async def cold_start(record, harness, word, control=ENABLE | AUTO_RECAL):
    await after_reset(harness)
    await written(record, harness, WORD, word)
    enable = await written(record, harness, CTRL, control)
    locked = await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED after enable")
    return enable.cycle, locked.cycle


def coldstart_checks(record, harness, word, enable, locked):
    params = harness.params
    release = release_after(harness, enable)
    record.check("locked rises only after the first detector window",
                 locked - release >= BLANK_CYCLES + DETECT_CYCLES,
                 f"locked {locked - release} cycles after hold fell, {BLANK_CYCLES + DETECT_CYCLES} needed")
    band = harness.trace[locked].band
    choices = band_choices(params, word)
    record.check("band nearest the target", band in choices, f"band {band}, {sorted(choices)} expected")
    span = span_left_pct(params, band, word)
    record.value("band", band)
    record.value("span_left_pct", span)
    record.check(f"at least {SPAN_LEFT_PCT:g}% of span left", span >= SPAN_LEFT_PCT, f"{span:.2f}% on band {band}")
    flagged = [sample.cycle for sample in harness.trace[enable:locked + 1] if sample.lol]
    record.check("lol stays 0 through the cold start", not flagged, f"lol from cycle {flagged[:1]}")
    fast = sum(sample.fast for sample in harness.trace[release:locked])
    record.value("fast_cycles", fast)
    record.check("fast raised on entry to ACQUIRE", harness.trace[release].fast, f"fast {harness.trace[release].fast}")
    try:
        time = harness.side.settled_after(harness.cycle_time(enable), word)
    except Unsettled as error:
        record.check("output within 100 ppm", False, error)
        return
    record.value("coldstart_us", time * 1e6)
    record.check(f"cold start within {COLDSTART_LIMIT_S * 1e6:g} us", time <= COLDSTART_LIMIT_S,
                 f"{time * 1e6:.3f} us")


async def coldstart_case(bench, record, running, set_name, word):
    async with running(bench.params(set_name)) as harness:
        enable, locked = await cold_start(record, harness, word)
        await harness.cycles(4)
        coldstart_checks(record, harness, word, enable, locked)


# loss of lock

async def clear_lol(record, harness):
    await written(record, harness, STATUS, 0x02)
    sample = await harness.cycles(1)
    status = await read(record, harness, STATUS)
    return record.check("lol clears by writing 1", not sample.lol and not status & 0x02,
                        f"lol output {sample.lol}, STATUS 0x{status:02x}")


def last_lock(trace):
    for index in range(len(trace) - 1, 0, -1):
        if trace[index].locked and not trace[index - 1].locked:
            return trace[index].cycle
    raise ValueError("locked never rose")


# The error starts ERROR_LEAD_CYCLES before a detector window ends (windows
# run back to back from the last rise of locked), so that the window in
# progress sees at most a third of a count and each sign is judged on the
# first full window alone.
async def before_window_end(harness):
    rise = last_lock(harness.trace)
    now = harness.trace[-1].cycle
    target = rise + DETECT_CYCLES * -(-(now + 1 - rise + ERROR_LEAD_CYCLES) // DETECT_CYCLES) - ERROR_LEAD_CYCLES
    await harness.until(lambda sample: sample.cycle >= target, target - now + 2, "the start of the error")


# From the cold start on, lol must stay 0 through two full windows of lock;
# then each sign of error must be flagged within the first full window.
async def lol_checks(record, harness, word, enable, locked, switch=False):
    healthy = locked + 2 * DETECT_CYCLES + 8
    await harness.until(lambda sample: sample.cycle >= healthy, 2 * DETECT_CYCLES + 16, "two windows of lock")
    flagged = [sample.cycle for sample in harness.trace[enable:healthy + 1] if sample.lol]
    record.value("false", int(bool(flagged)))
    record.check("lol stays 0 through cold start and two windows of lock", not flagged,
                 f"lol from cycle {flagged[:1]}, locked at {locked}")
    if switch:
        await written(record, harness, CTRL, ENABLE)

    logic_period = harness.cycle_time(1)
    missed = 0
    for sign in (1, -1):
        name = f"{'+' if sign > 0 else '-'}{LOL_ERROR * 100:g}% error"
        await before_window_end(harness)
        if harness.trace[-1].lol:
            record.check(f"lol 0 before the {name}", False, "lol set on a locked loop")
            await clear_lol(record, harness)
            await before_window_end(harness)
        harness.side.force((1 + sign * LOL_ERROR) * word_frequency(harness.params, word))
        start = harness.now()
        try:
            sample = await harness.until(lambda sample: sample.lol, LOL_LIMIT_CYCLES + 2, f"lol after the {name}")
            flag = harness.sample_time(sample.cycle)
        except Timeout:
            flag = None
        latency = flag_latency_cycles(start, flag, logic_period)
        record.value(f"latency_{'plus' if sign > 0 else 'minus'}_cycles", latency)
        if not flagged_in_time(start, flag, logic_period):
            missed += 1
        record.check(f"{name} flagged within {LOL_LIMIT_CYCLES} cycles", flagged_in_time(start, flag, logic_period),
                     "not flagged" if latency is None else f"flagged after {latency:.1f} cycles")

        # Every later window under the error must be flagged too (the first
        # after a miss in LOCKED follows the blanking of ACQUIRE). Each one
        # starts at another phase of ring_div16, so a window that reads the
        # lower of the two counts comes within a few.
        if flag is not None:
            for window in range(2, 2 + REPEAT_WINDOWS):
                await clear_lol(record, harness)
                try:
                    await harness.until(lambda sample: sample.lol, BLANK_CYCLES + DETECT_CYCLES + 16, "lol again")
                    flagged_again = True
                except Timeout:
                    flagged_again = False
                record.check(f"window {window} under the {name} flagged", flagged_again, "lol stayed 0")
        harness.side.release()

        # back to lock, past any window that held part of the error, then lol
        # cleared and quiet for a window
        await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, f"LOCKED after the {name} is removed")
        await harness.cycles(DETECT_CYCLES + 8)
        await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, f"LOCKED a window after the {name}")
        await clear_lol(record, harness)
        try:
            await harness.until(lambda sample: sample.lol, DETECT_CYCLES + 8, "quiet")
            record.check(f"lol stays 0 once LOCKED after the {name}", False, "lol set again")
            await clear_lol(record, harness)
        except Timeout:
            pass
    record.value("missed", missed)


async def lol_case(bench, record, running, set_name, word):
    async with running(bench.params(set_name)) as harness:
        enable, locked = await cold_start(record, harness, word, ENABLE)
        await lol_checks(record, harness, word, enable, locked)


# the model bench's run: cold start, then loss of lock, at one word
async def model_case(bench, lol, running, coldstart, set_name, word):
    async with running(bench.params(set_name)) as harness:
        enable, locked = await cold_start(coldstart, harness, word)
        await harness.cycles(4)
        coldstart_checks(coldstart, harness, word, enable, locked)
        coldstart.data["finished"] = True
        await lol_checks(lol, harness, word, enable, locked, switch=True)


# calibration that cannot succeed

async def cal_fail_case(bench, record, running, set_name, word, scale, dead):
    async with running(bench.params(set_name), scale, dead) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, word)
        await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
        sample = await harness.until(lambda sample: sample.cal_fail or sample.locked, CAL_FAIL_CYCLES, "cal_fail")
        status = await read(record, harness, STATUS)
        state = (status >> 4) & 7
        checks = [
            record.check("cal_fail rises", sample.cal_fail and not sample.locked,
                         f"cal_fail {sample.cal_fail}, locked {sample.locked}"),
            record.check("STATUS.state reads FAIL", state == FAIL and status & 0x04, f"STATUS 0x{status:02x}"),
            record.check("hold 1 and run 0 in FAIL", sample.hold and not sample.run,
                         f"hold {sample.hold}, run {sample.run}"),
        ]
        record.value("flagged", int(all(checks)))
        searches = search_starts(harness.trace)
        record.value("searches", searches)
        record.check(f"{CAL_FAIL_SEARCHES} searches before FAIL", searches == CAL_FAIL_SEARCHES, f"{searches} searches")


# Ring scales at which no band reaches W = 40 and W = 32 with 10% to spare, 0.6
# and 1.7 unless the set's bands need more.
def unreachable_scales(params):
    limit = params["control_limit_v"]
    curves = [tuning(params, band) for band in params["ring"]["bands"]]
    fastest = max(curve.at(limit) for curve in curves)
    slowest = min(curve.at(-limit) for curve in curves)
    return (float(min(0.6, 0.9 * word_frequency(params, 40) / fastest)),
            float(max(1.7, 1.1 * word_frequency(params, 32) / slowest)))


# word writes in every state

def pair_on_band(params, band, word):
    candidates = [other for other in (word + 1, word - 1, word + 2, word - 2)
                  if other in WORDS and band in usable_bands(params, other)]
    if not candidates:
        raise ValueError(f"no word near {word} is usable on band {band}")
    return max(candidates, key=lambda other: span_left_pct(params, band, other))


async def settled_at(record, harness, word, since, what):
    try:
        time = harness.side.settled_after(harness.cycle_time(since), word)
    except Unsettled as error:
        record.check(f"output within 100 ppm of W = {word} {what}", False, error)
        return None
    record.check(f"output within 100 ppm of W = {word} {what}", True, f"{time * 1e6:.3f} us")
    return time


def search_restart_checks(record, harness, accepted, word):
    trials = [harness.trace[cycle].band for cycle in range(accepted, accepted + 3)]
    record.check("search restarts from the MSB", 4 in trials[1:], f"band {trials} from the accepting edge")


async def word_case(bench, record, running, set_name, state):
    params = bench.params(set_name)
    first, second = 32, 40
    dead = state == "FAIL"
    async with running(params, dead=dead) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, first)

        if state == "RESET":
            accepted = (await written(record, harness, WORD, second)).cycle
            await harness.cycles(32)
            record.check("no start in RESET", not any(sample.bias_en for sample in harness.trace[accepted:]),
                         "bias_en rose")
            word = await read(record, harness, WORD)
            record.check("word stored in RESET", word == second, f"WORD reads {word}")
            await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
        elif state == "BIAS":
            enable = (await written(record, harness, CTRL, ENABLE | AUTO_RECAL)).cycle
            accepted = (await written(record, harness, WORD, second)).cycle
            record.check("write accepted in BIAS", harness.bias_rise is not None and accepted - harness.bias_rise < 24,
                         f"accepted {accepted - (harness.bias_rise or enable)} cycles after bias_en rose")
        elif state == "SEARCH":
            await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
            await harness.until(lambda sample: sample.bias_en, 8, "bias_en")
            await harness.cycles(24 + 72 + 20)
            accepted = (await written(record, harness, WORD, second)).cycle
            await harness.cycles(4)
            search_restart_checks(record, harness, accepted, second)
        elif state == "FAIL":
            await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
            await harness.until(lambda sample: sample.cal_fail, CAL_FAIL_CYCLES, "cal_fail with a dead ring")
            harness.side.dead = False
            accepted = (await written(record, harness, WORD, second)).cycle
            await harness.cycles(4)
            sample = harness.trace[accepted + 2]
            record.check("a word write in FAIL starts SEARCH", not sample.cal_fail and sample.bias_en and sample.hold,
                         f"cal_fail {sample.cal_fail}, bias_en {sample.bias_en}, hold {sample.hold}")
            search_restart_checks(record, harness, accepted, second)
        locked = (await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED")).cycle
        release = release_after(harness, accepted)
        if state in ("SEARCH", "FAIL"):
            record.check("three full trials after the write", release - accepted >= SEARCH_CYCLES,
                         f"hold fell {release - accepted} cycles after the write")
        band = harness.trace[locked].band
        choices = band_choices(params, second)
        record.check("search ends on the new word's band", band in choices, f"band {band}, {sorted(choices)} expected")
        await harness.cycles(4)
        await settled_at(record, harness, second, accepted, "after the write")


async def relock_write_case(bench, record, running, set_name, state):
    params = bench.params(set_name)
    first = 36
    async with running(params) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, first)
        enable = (await written(record, harness, CTRL, ENABLE | AUTO_RECAL)).cycle
        await harness.until(lambda sample: not sample.hold, COLDSTART_CYCLES, "ACQUIRE")
        if state == "ACQUIRE":
            await harness.cycles(200)
        else:
            await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED")
            await harness.cycles(4)
        before = harness.trace[-1]
        second = pair_on_band(params, before.band, first)
        accepted = (await written(record, harness, WORD, second)).cycle
        await harness.cycles(6)
        trace = harness.trace
        last = trace[accepted - 1]
        if state == "ACQUIRE":
            record.check("ACQUIRE before the write", not last.hold and last.run and not last.locked,
                         f"hold {last.hold}, run {last.run}, locked {last.locked}")
        else:
            record.check("LOCKED before the write", last.locked, f"locked {last.locked}")
        record.check("locked low from the accepting edge", not trace[accepted].locked,
                     f"locked {trace[accepted].locked} at the accepting edge")
        errors = load_sequence_errors(trace, accepted, first, second)
        record.check("k and n5 one cycle before a one-cycle load", not errors, "; ".join(errors))
        record.check("fast raised again", any(sample.fast for sample in trace[accepted:accepted + 3]),
                     f"fast {[sample.fast for sample in trace[accepted:accepted + 3]]}")
        relocked = (await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, "LOCKED after the write")).cycle
        segment = harness.trace[accepted:relocked + 1]
        kept = {sample.band for sample in segment}
        record.check("band kept", kept == {before.band}, f"bands {sorted(kept)}, {before.band} before")
        record.check("hold stays 0", all(not sample.hold for sample in segment), "hold rose")
        record.check("locked again only after blanking and a full window",
                     relocked - accepted >= BLANK_CYCLES + DETECT_CYCLES, f"{relocked - accepted} cycles")
        record.check("lol stays 0", not any(sample.lol for sample in harness.trace[enable:relocked + 1]), "lol rose")
        await harness.cycles(4)
        time = await settled_at(record, harness, second, accepted, "after the write")
        if time is not None:
            record.value("relock_us", time * 1e6)

        # a second write while the first one's load sequence runs waits for it
        if state == "LOCKED":
            start = harness.trace[-1].cycle
            await written(record, harness, WORD, first)
            await written(record, harness, WORD, second)
            await harness.cycles(12)
            final = harness.trace[-1]
            record.check("back-to-back writes end on the second word", 32 + 8 * final.n5 + final.k == second,
                         f"word {32 + 8 * final.n5 + final.k}")
            segment = harness.trace[start:]
            loads = sum(1 for earlier, later in zip(segment, segment[1:]) if later.load and not earlier.load)
            record.check("one load for each write", loads == 2, f"{loads} load pulses")


# the largest in-band change, both ways

async def relock_case(bench, record, running, set_name):
    params = bench.params(set_name)
    band, low, high = widest_change(params)[0]
    starts = [word for word in range(low, high + 1) if band_choices(params, word) == {band}]
    if not starts:
        raise ValueError(f"no word from {low} to {high} whose search ends on band {band} alone")
    start = min(starts, key=lambda word: abs(2 * word - low - high))
    record.value("band", band)
    async with running(params) as harness:
        enable, locked = await cold_start(record, harness, start)
        record.check("cold start on the band of the widest change", harness.trace[locked].band == band,
                     f"band {harness.trace[locked].band}")
        times = []
        for old, new in ((start, low), (low, high), (high, low)):
            accepted = (await written(record, harness, WORD, new)).cycle
            relocked = (await harness.until(lambda sample: sample.locked, RELOCK_CYCLES,
                                            f"LOCKED after {old} to {new}")).cycle
            segment = harness.trace[accepted:relocked + 1]
            record.check(f"no lol from {old} to {new}", not any(sample.lol for sample in segment), "lol rose")
            holds = sorted({sample.hold for sample in segment})
            bands = sorted({sample.band for sample in segment})
            record.check(f"no new search from {old} to {new}", holds == [0] and bands == [band],
                         f"hold {holds}, bands {bands}")
            await harness.cycles(4)
            time = await settled_at(record, harness, new, accepted, f"from {old}")
            if time is not None and (old, new) != (start, low):
                times.append(time)
        if len(times) == 2:
            record.value("relock_us", max(times) * 1e6)


# a stopped reference while LOCKED

async def stall_case(bench, record, running, set_name):
    async with running(bench.params(set_name)) as harness:
        await cold_start(record, harness, 36)
        await harness.cycles(16)
        control = harness.side.control()
        harness.stop_reference()
        seen = {}

        def both(sample, rises):
            if not sample.locked:
                seen.setdefault("locked", rises)
            if sample.lol:
                seen.setdefault("lol", rises)
            return len(seen) == 2

        try:
            await harness.ring_until(both, 2 * STALL_RING_CYCLES, "locked low and lol high after the reference stopped")
        except Timeout:
            pass
        for name, what in (("locked", "locked falls"), ("lol", "lol rises")):
            rises = seen.get(name)
            record.check(f"{what} within {STALL_RING_CYCLES} cycles of ring_div16 with clk_logic stopped",
                         rises is not None and rises <= STALL_RING_CYCLES,
                         "not seen" if rises is None else f"after {rises} cycles of ring_div16")
        if len(seen) == 2:
            record.value("stall_ring_cycles", max(seen.values()))
        record.check("the analog side's control falls with the reference stopped", harness.side.control() < control,
                     f"{control:.4f} V to {harness.side.control():.4f} V")


# bus accesses

async def bus_case(bench, record, running, set_name):
    async with running(bench.params(set_name)) as harness:
        await after_reset(harness)
        word = await read(record, harness, WORD)
        record.check("WORD resets to 40", word == 40, f"WORD reads {word}")
        await written(record, harness, WORD, 37)
        for value in (31, 41, 0, 255):
            await written(record, harness, WORD, value, refused=True)
            word = await read(record, harness, WORD)
            record.check(f"old word kept after {value}", word == 37, f"WORD reads {word}")
        for address in (6, 7):
            transfer = await harness.read(address)
            record.check(f"read of {address} refused", transfer.pslverr and transfer.prdata == 0,
                         f"pslverr {transfer.pslverr}, prdata {transfer.prdata}")
            await written(record, harness, address, 0x55, refused=True)
        status = await read(record, harness, STATUS)
        for value in (0x01, 0x04, 0x08, 0x80, 0x03):
            await written(record, harness, STATUS, value, refused=True)
            after = await read(record, harness, STATUS)
            record.check(f"STATUS unchanged by {value:#04x}", after == status, f"0x{status:02x} to 0x{after:02x}")
        for address in (COUNT_LO, COUNT_HI):
            count = await read(record, harness, address)
            await written(record, harness, address, 0xFF, refused=True)
            after = await read(record, harness, address)
            record.check(f"register {address} unchanged", after == count, f"{count} to {after}")
        await written(record, harness, CTRL, 0xF4)
        control = await read(record, harness, CTRL)
        record.check("CTRL reads auto_recal alone", control == AUTO_RECAL, f"CTRL 0x{control:02x}")
        await written(record, harness, BAND, 5)
        band = await read(record, harness, BAND)
        record.check("BAND reads the band in use", band == 0, f"BAND reads {band} in RESET")
        record.check("no start with enable 0", not any(sample.bias_en for sample in harness.trace), "bias_en rose")

        # sticky lol, cleared by writing 1
        await written(record, harness, WORD, 40)
        await written(record, harness, CTRL, ENABLE)
        await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED")
        await written(record, harness, WORD, 45, refused=True)
        record.check("a refused write keeps locked", harness.trace[-1].locked, "locked fell")
        harness.side.force(1.02 * word_frequency(harness.params, 40))
        await harness.until(lambda sample: sample.lol, LOL_LIMIT_CYCLES + 2, "lol after a 2% error")
        harness.side.release()
        await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, "LOCKED after the error")
        await harness.cycles(DETECT_CYCLES + 8)
        await written(record, harness, STATUS, 0x01, refused=True)
        sample = await harness.cycles(1)
        record.check("lol stays set after a refused write", sample.lol, f"lol {sample.lol}")
        await clear_lol(record, harness)


# reset

async def reset_case(bench, record, running, set_name):
    dut = bench.dut
    for name in ("reset_n", "clk_logic", "ring_div16", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    mask = 0
    for delay in (1, 100, 1000):
        await Timer(delay, unit="ps")
        mask |= decode(str(dut.outputs.value), -1).unknown
    async with running(bench.params(set_name), reset_cycles=12) as harness:
        await harness.read(6)
        await harness.write(WORD, 31)
        await harness.read(STATUS)
        await harness.until(lambda sample: sample.cycle >= 28, 40, "16 cycles after release")
        mask |= harness.unknown_mask
        record.value("unknown_outputs", bin(mask).count("1"))
        record.check("outputs known from reset on", not mask, f"x or z on {unknown_fields(mask)}")
        values = harness.trace[-1]._asdict()
        differing = {name: values[name] for name in RESET_VALUES if values[name] != RESET_VALUES[name]}
        record.check("reset values after release", not differing, differing)

        await written(record, harness, WORD, 36)
        await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
        await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED")
        harness.assert_reset()
        sample = await harness.cycles(1)
        values = sample._asdict()
        differing = {name: values[name] for name in RESET_VALUES if values[name] != RESET_VALUES[name]}
        record.check("a reset in LOCKED brings every output to its reset value", not differing, differing)
    record.value("outputs_bits", WIDTH)


# edges of locked and lol between two readings of the bench's counters
def edge_counts(before, after):
    return {key: (after[key] - before[key]) % 65536 for key in after}


# ring_div16 within 1 ps of clk_logic at W = 32

def aligned_offsets(cycles, seed):
    chooser = random.Random(seed)

    def offset(index):
        if index < cycles:
            return -1 if index % 2 == 0 else 1
        return chooser.choice((-1, 1))
    return offset


async def aligned_case(bench, record, running, set_name):
    word = 32
    async with running(bench.params(set_name)) as harness:
        await cold_start(record, harness, word)
        await harness.cycles(16)
        before = harness.edges()
        harness.drive_ring(aligned_offsets(ALIGNED_CYCLES, OFFSET_SEED))
        await harness.cycles(2 * ALIGNED_CYCLES + 16)
        counts = edge_counts(before, harness.edges())
        first = harness.driven_first
        if not record.check("ring_div16 driven from the bench", first is not None, "the model's edges kept"):
            return
        record.check("no fall of locked nor rise of lol", not counts["locked_falls"] and not counts["lol_rises"],
                     f"locked fell {counts['locked_falls']} and lol rose {counts['lol_rises']} times")
        for name, segment in (("alternating", harness.trace[first:first + ALIGNED_CYCLES]),
                              ("random", harness.trace[first + ALIGNED_CYCLES:])):
            lost = [sample.cycle - first for sample in segment if not sample.locked or sample.lol]
            record.check(f"locked 1 and lol 0 over {ALIGNED_CYCLES} cycles of {name} 1 ps offsets",
                         len(segment) >= ALIGNED_CYCLES and not lost,
                         f"{len(segment)} cycles, locked 0 or lol 1 from cycle {lost[:1]} of them")
        status = await read(record, harness, STATUS)
        record.check("STATUS reads LOCKED without lol", status & 0x77 == 0x41, f"STATUS 0x{status:02x}")
        count = await read(record, harness, COUNT_LO) + 256 * await read(record, harness, COUNT_HI)
        record.check("the last window counts 16W within one", abs(count - 16 * word) <= 1, f"COUNT {count}")
        record.value("aligned_cycles", len(harness.trace) - first)


# search threshold at every phase of the ring

def ring_delayed(params, fraction):
    shifted = copy.deepcopy(params)
    centre = float(tuning(params, 0).at(0.0))
    shifted["startup"]["ring_s"] += fraction * 16 / centre
    return shifted


async def search_phase_case(bench, record, running, set_name, word, phase):
    params = ring_delayed(bench.params(set_name), phase / SEARCH_PHASES)
    nearest = nearest_band(params, word)
    async with running(params) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, word)
        await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
        sample = await harness.until(lambda sample: sample.run or sample.cal_fail, COLDSTART_CYCLES,
                                     "the end of the search")
        count = await read(record, harness, COUNT_LO) + 256 * await read(record, harness, COUNT_HI)
        record.value("band", sample.band)
        record.value("last_count", count)
        record.value("span_left_pct", span_left_pct(params, sample.band, word))
        record.check(f"search ends on band {nearest}, the nearest centre", sample.run and sample.band == nearest,
                     f"band {sample.band}, cal_fail {sample.cal_fail}, last trial counted {count}")


# a stop of clk_logic near the watchdog's limit while LOCKED

async def stop_case(bench, record, running, set_name, word):
    params = bench.params(set_name)
    async with running(params) as harness:
        await cold_start(record, harness, word, ENABLE)

        # The ring holds the word's frequency through every stop, so that
        # each stop length gives the watchdog a fixed number of ring cycles.
        harness.side.force(word_frequency(params, word))
        raised, quiet = [], []
        for periods in STOP_PERIODS:
            stop_ns = periods * harness.tref * 1e9
            name = f"{stop_ns:.1f} ns stop"
            if not harness.trace[-1].locked:
                await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, f"LOCKED before the {name}")
            before = harness.edges()
            await harness.pause(periods)
            await harness.cycles(8)
            status = await read(record, harness, STATUS)
            counts = edge_counts(before, harness.edges())
            if counts["lol_rises"]:
                raised.append(stop_ns)
                record.check(f"locked falls and stays low from the {name} until STATUS is read",
                             counts["locked_falls"] and not counts["locked_rises"],
                             f"locked fell {counts['locked_falls']} and rose {counts['locked_rises']} times")
                record.check(f"STATUS.lol after the {name}, which raised the lol pin", status & 0x02,
                             f"STATUS 0x{status:02x}")
            else:
                quiet.append(stop_ns)

            # back to LOCKED at once, lol cleared
            await written(record, harness, WORD, word)
            await harness.until(lambda sample: sample.locked, RELOCK_CYCLES, f"LOCKED after the {name}")
            await clear_lol(record, harness)
        record.check("stops on both sides of the watchdog's limit", raised and quiet,
                     f"lol raised by {len(raised)} of {len(STOP_PERIODS)} stops")
        if raised:
            record.value("shortest_lol_stop_ns", min(raised))
        if quiet:
            record.value("longest_quiet_stop_ns", max(quiet))


# a reference gap in the first search trial

# A gap past the watchdog's limit must start the search again from the MSB.
# A shorter one can go unseen, and the band it gives must then count as one
# more search rather than end in FAIL.
async def gap_case(bench, record, running, set_name, word, periods, seen):
    params = bench.params(set_name)
    async with running(params) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, word)
        await written(record, harness, CTRL, ENABLE | AUTO_RECAL)
        trial = await harness.until(lambda sample: sample.hold and sample.bias_en and sample.band == 4,
                                    BIAS_CYCLES + 16, "the first trial")
        middle = trial.cycle + SETTLE_CYCLES + COUNT_CYCLES // 2
        await harness.until(lambda sample: sample.cycle >= middle, SETTLE_CYCLES + COUNT_CYCLES,
                            "the middle of the first count")
        resumed = (await harness.pause(periods)).cycle
        end = await harness.until(lambda sample: sample.run or sample.cal_fail, COLDSTART_CYCLES,
                                  "the end of the search")
        choices = band_choices(params, word)
        if seen:
            moved = next((sample.cycle for sample in harness.trace[resumed:] if sample.band != 4),
                         harness.trace[-1].cycle)
            record.check("search starts again from the MSB after the gap",
                         moved - resumed >= SETTLE_CYCLES + COUNT_CYCLES,
                         f"band 4 left {moved - resumed} cycles after clk_logic returned")
            record.check("search ends on the nearest band", end.run and end.band in choices,
                         f"band {end.band}, cal_fail {end.cal_fail}, {sorted(choices)} expected")
        locked = await harness.until(lambda sample: sample.locked or sample.cal_fail, COLDSTART_CYCLES, "LOCKED")
        record.value("band", locked.band)
        record.check("LOCKED on the nearest band without FAIL", locked.locked and locked.band in choices,
                     f"locked {locked.locked}, cal_fail {locked.cal_fail}, band {locked.band}, "
                     f"{sorted(choices)} expected")


# cold start on a forced band

async def force_start_case(bench, record, running, set_name, word):
    params = bench.params(set_name)
    band = nearest_band(params, word)
    async with running(params) as harness:
        await after_reset(harness)
        await written(record, harness, WORD, word)
        await written(record, harness, BAND, band)
        enable = (await written(record, harness, CTRL, ENABLE | AUTO_RECAL | BAND_FORCE)).cycle
        locked = (await harness.until(lambda sample: sample.locked, COLDSTART_CYCLES, "LOCKED")).cycle
        release = release_after(harness, enable)
        bands = sorted({sample.band for sample in harness.trace[enable:release]})
        searches = search_starts(harness.trace[enable:])
        record.check("no search", bands == [0] and not searches,
                     f"bands {bands} before hold fell, {searches} searches")
        record.check(f"LOCKED on band {band}", harness.trace[locked].band == band, f"band {harness.trace[locked].band}")
        record.check("locked rises only after the first detector window",
                     locked - release >= BLANK_CYCLES + DETECT_CYCLES,
                     f"locked {locked - release} cycles after hold fell, {BLANK_CYCLES + DETECT_CYCLES} needed")
        if harness.bias_rise is not None:
            record.value("hold_cycles", release - harness.bias_rise)


# a word write at the end of BIAS with a forced band

async def force_write_case(bench, record, running, set_name, shift):
    params = bench.params(set_name)
    first, second = 33, 40
    band = nearest_band(params, second)

    async def start(harness):
        await after_reset(harness)
        await written(record, harness, WORD, first)
        await written(record, harness, BAND, band)
        return (await written(record, harness, CTRL, ENABLE | AUTO_RECAL | BAND_FORCE)).cycle

    # the edge where run rises without a write
    async with running(params) as harness:
        enable = await start(harness)
        rise = (await harness.until(lambda sample: sample.run, 2 * BIAS_FORCE_CYCLES, "run")).cycle

    target = rise + shift
    async with running(params) as harness:
        again = await start(harness)
        record.check("the same start as without the write", again == enable, f"CTRL at {again}, {enable} before")
        await harness.until(lambda sample: sample.cycle >= target - 2, target - again + 2, "the cycle of the write")
        accepted = (await written(record, harness, WORD, second)).cycle
        record.check(f"write accepted {shift:+d} cycles from the end of BIAS", accepted == target,
                     f"accepted at {accepted}, {target} intended")
        await harness.until(lambda sample: sample.run, 2 * BIAS_FORCE_CYCLES, "run")
        await harness.cycles(6)
        rose = next(sample.cycle for sample in harness.trace[again:] if sample.run)
        errors = run_rise_errors(harness.trace)
        record.check("k and n5 steady at the edge where run rises", not errors, "; ".join(errors[:3]))
        if accepted <= rose:
            record.check("run rises at least a cycle after the word changes", rose > accepted,
                         f"run rose {rose - accepted} cycles after the write")
        final = harness.trace[-1]
        record.check(f"W = {second} on k and n5", word_of(final.k, final.n5) == second,
                     f"W = {word_of(final.k, final.n5)}")


# a write while the reset synchroniser still holds

async def reset_access_case(bench, record, running, set_name, edge):
    word = 36
    async with running(bench.params(set_name), reset_cycles=RELEASE_CYCLES) as harness:
        target = RELEASE_CYCLES + edge
        await harness.until(lambda sample: sample.cycle >= target - 2, target + 2, "the cycle of the write")
        transfer = await harness.write(WORD, word)
        refused = edge < 2
        record.check(f"access ends on edge {edge + 1} after reset_n rises", transfer.cycle == target,
                     f"edge {transfer.cycle - RELEASE_CYCLES + 1}")
        record.check("pslverr 1" if refused else "pslverr 0", transfer.pslverr == refused,
                     f"pslverr {transfer.pslverr}")
        await harness.cycles(2)
        value = await read(record, harness, WORD)
        record.check("write not taken" if refused else "write taken", value == (40 if refused else word),
                     f"WORD reads {value}")


# case sets

def typical_name(sets):
    return "typical" if "typical" in sets else next(iter(sets))


async def logic_set(bench):
    sets = bench.sets
    typical = typical_name(sets)
    await bench.case(Record("reset", typical), reset_case, typical)
    await bench.case(Record("bus", typical), bus_case, typical)
    for name in sets:
        for word in WORDS:
            await bench.case(Record("coldstart", name, word=word), coldstart_case, name, word)
    for name in sets:
        slow, fast = unreachable_scales(sets[name])
        for variant, word, scale, dead in ((f"ring {slow:.2f} times", 40, slow, False),
                                           (f"ring {fast:.2f} times", 32, fast, False), ("dead ring", 36, 1.0, True)):
            record = Record("cal_fail", name, word=word, variant=variant)
            await bench.case(record, cal_fail_case, name, word, scale, dead)
    for name in sets:
        for state in ("RESET", "BIAS", "SEARCH", "FAIL"):
            await bench.case(Record("word_write", name, variant=state), word_case, name, state)
        for state in ("ACQUIRE", "LOCKED"):
            await bench.case(Record("word_write", name, variant=state), relock_write_case, name, state)
        await bench.case(Record("stall", name), stall_case, name)
    await bench.case(Record("relock", typical), relock_case, typical)
    for word in WORDS:
        await bench.case(Record("lol", typical, word=word), lol_case, typical, word)

    for edge in range(4):
        await bench.case(Record("reset_access", typical, variant=f"access ends on edge {edge + 1} after reset_n rises"),
                         reset_access_case, typical, edge)
    for name in sets:
        await bench.case(Record("band_force", name, word=36), force_start_case, name, 36)
    for shift in (-2, -1, 0, 1):
        await bench.case(Record("band_force_write", typical, variant=f"write {shift:+d} cycles from the end of BIAS"),
                         force_write_case, typical, shift)
    if "slow" in sets:
        for phase in range(SEARCH_PHASES):
            record = Record("search_phase", "slow", word=37, variant=f"ring start +{phase}/{SEARCH_PHASES}")
            await bench.case(record, search_phase_case, "slow", 37, phase)
    else:
        record = Record("search_phase", typical)
        record.check("a slow parameter set", False, f"sets {sorted(sets)}")
        bench.records.append(record.data)
    for name in sets:
        await bench.case(Record("gap", name, word=36, variant="400 ns"), gap_case, name, 36, GAP_PERIODS, True)
    await bench.case(Record("gap", typical, word=40, variant="150 ns"), gap_case, typical, 40, SHORT_GAP_PERIODS,
                     False)
    await bench.case(Record("aligned", typical, word=32), aligned_case, typical)
    await bench.case(Record("stop", typical, word=32), stop_case, typical, 32)


async def model_set(bench):
    (name,) = bench.sets
    for word in WORDS:
        coldstart = Record("coldstart", name, word=word)
        lol = Record("lol", name, word=word)
        await bench.case(lol, model_case, coldstart, name, word)
        if not coldstart.data["finished"]:
            coldstart.check("case finished", False, "the cold start did not end")
        bench.records.insert(len(bench.records) - 1, coldstart.data)


@cocotb.test()
async def logic_cases(dut):
    with open(os.environ["LOGIC_CONFIG"]) as file:
        config = json.load(file)
    sets = {entry["name"]: parameter_set(entry["path"]) for entry in config["sets"]}
    records = []
    bench = Bench(dut, sets, records)
    complete = False
    try:
        await {"logic": logic_set, "model": model_set}[config["case_set"]](bench)
        complete = True
    finally:
        with open(config["cases"], "w") as file:
            json.dump({"complete": complete, "records": records}, file, indent=1)
