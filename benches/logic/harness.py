import collections

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, Timer

from measure import decode
from model.analog import LOGIC_DIVIDE, Analog, Outputs

CTRL, WORD, BAND, STATUS, COUNT_LO, COUNT_HI = range(6)
ENABLE, AUTO_RECAL, BAND_FORCE = 1, 4, 8
FAIL = 5

BUS_CYCLES = 16

Transfer = collections.namedtuple("Transfer", "pslverr prdata cycle")


class Timeout(Exception):
    pass


class Waiter:
    def __init__(self, predicate, deadline, ring=False):
        self.predicate = predicate
        self.deadline = deadline
        self.ring = ring
        self.event = Event()
        self.result = None
        self.timed_out = False


# One coroutine drives every input of the logic: clk_logic rises on every
# fourth reference edge, ring_div16 follows the analog side unless the bench
# drives it, and reset_n and the bus change between rising edges. The outputs
# are read one reference period after each rising edge and applied to the
# analog side at that edge.
class Harness:

    def __init__(self, dut, params, scale=1.0, dead=False):
        self.dut = dut
        self.params = params
        self.side = Analog(params, scale, dead)
        self.tref = self.side.tref
        self.period_ps = round(self.tref * 1e12)
        if abs(self.period_ps - self.tref * 1e12) > 1e-6:
            raise ValueError(f"a reference period of {self.tref} s is not a whole number of ps")
        self.trace = []
        self.waiters = []
        self.queue = collections.deque()
        self.bus = None
        self.bus_state = "idle"
        self.reset_level = None
        self.release_cycle = None
        self.reference = True
        self.stop_asked = False
        self.ring_rises = 0
        self.clock_rises = 0
        self.unknown_mask = 0
        self.skew = 0
        self.pause_asked = None
        self.pause_left = None
        self.pause_length = 0
        self.pauses = 0
        self.ring_level = 0
        self.last_rise_ps = None
        self.last_fall_ps = None
        self.ring_offsets = None
        self.driven = None
        self.driven_next = None
        self.driven_first = None
        self.bias_rise = None
        self.releases = []
        self.idle_errors = []
        self.failure = None
        self.task = None

    # time

    def cycle_time(self, cycle):
        return cycle * LOGIC_DIVIDE * self.tref

    def sample_time(self, cycle):
        return (cycle * LOGIC_DIVIDE + 1) * self.tref

    def now(self):
        return self.side.time()

    # the clk_logic cycle under way, which does not advance while paused
    def cycle_now(self):
        return (self.side.edge - self.skew) // LOGIC_DIVIDE

    def clock_ps(self, cycle):
        return self.start_ps + (cycle * LOGIC_DIVIDE + self.skew) * self.period_ps

    # driving

    async def start(self, reset_cycles=4):
        self.start_ps = round(get_sim_time("ps"))
        self.now_ps = self.start_ps
        self.dut.reset_n.value = 0
        self.dut.ring_div16.value = 0
        self.dut.clk_logic.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(self.dut, name).value = 0
        self.release_cycle = reset_cycles
        self.task = cocotb.start_soon(self.drive())

    def stop(self):
        if self.task is not None and not self.task.done():
            self.task.cancel()
        self.task = None

    async def at(self, ps):
        if ps > self.now_ps:
            await Timer(ps - self.now_ps, unit="ps")
            self.now_ps = ps

    def outputs(self, cycle):
        return decode(str(self.dut.outputs.value), cycle)

    # An error of the analog side ends the driver and every wait on it, so that
    # the case fails rather than the whole run.
    async def drive(self):
        try:
            await self.periods()
        except Exception as error:
            self.failure = f"{type(error).__name__}: {error}"
            for waiter in self.waiters:
                waiter.timed_out = True
                waiter.event.set()
            self.waiters = []

    async def periods(self):
        while True:
            edge = self.side.edge
            phase = (edge - self.skew) % LOGIC_DIVIDE
            cycle = (edge - self.skew) // LOGIC_DIVIDE
            edge_ps = self.start_ps + edge * self.period_ps

            if not self.reference:
                await self.at(edge_ps)
                self.watch(self.outputs(cycle))
                toggles = self.side.step(None, reference=False)
                if self.pause_left is not None:
                    self.pause_left -= 1
                    if not self.pause_left:
                        self.end_pause()
            else:
                if phase == 3 and (self.stop_asked or self.pause_asked):
                    self.reference = False
                    if not self.stop_asked:
                        self.pause_left = self.pause_length = self.pause_asked
                        self.pause_asked = None
                    continue
                outputs = None
                if phase == 0:
                    await self.at(edge_ps)
                    self.dut.clk_logic.value = 1
                    self.clock_rises = self.ring_rises
                    if self.bus_state == "sampled":
                        self.bus["cycle"] = cycle
                        self.bus_state = "ended"
                elif phase == 1:
                    await self.at(edge_ps)
                    sample = self.outputs(cycle)
                    self.observe(sample)
                    outputs = Outputs(sample.bias_en, sample.hold, sample.run, sample.fast, sample.band,
                                      sample.k, sample.n5, sample.load)
                elif phase == 2:
                    await self.at(edge_ps)
                    self.dut.clk_logic.value = 0
                    self.bus_edge()
                elif self.bus_state == "access" or self.reset_level is not None or \
                        (self.release_cycle is not None and cycle + 1 == self.release_cycle):
                    await self.at(edge_ps)
                    changed = False
                    if self.release_cycle is not None and cycle + 1 == self.release_cycle:
                        self.dut.reset_n.value = 1
                        self.release_cycle = None
                        changed = True
                    if self.reset_level is not None:
                        self.dut.reset_n.value = self.reset_level
                        self.reset_level = None
                        changed = True

                    # The completer sees reset_n at the edge that ends the
                    # access, so the bus is read after a change of reset_n.
                    if self.bus_state == "access":
                        if changed:
                            await self.at(edge_ps + 1)
                        sample = self.outputs(cycle)
                        self.bus["pslverr"], self.bus["prdata"] = sample.pslverr, sample.prdata
                        self.unknown_mask |= sample.unknown
                        self.bus_state = "sampled"
                toggles = self.side.step(outputs)
                self.check_deadlines()

            events = [(self.start_ps + round(time * 1e12), level) for time, level in toggles]
            if self.ring_offsets is not None:
                events = self.driven_events(events, edge_ps + self.period_ps)
            for ps, level in events:
                ps = max(ps, self.now_ps + 1)
                await self.at(ps)
                self.dut.ring_div16.value = level
                self.ring_level = level
                self.ring_rises += level
                if level:
                    self.last_rise_ps = ps
                else:
                    self.last_fall_ps = ps

    def end_pause(self):
        self.skew += self.pause_length
        self.pause_left = None
        self.reference = True
        self.pauses += 1

    # The model's edges run on until its pulse in progress has ended. The
    # first driven rise then belongs to the first clk_logic edge more than half
    # a cycle after the model's last rise, so that no edge is lost or doubled
    # and each window counts within one of the model's rate.
    def driven_events(self, events, end):
        if self.driven is None:
            kept = []
            level = self.ring_level
            for ps, next_level in events:
                if not level:
                    break
                kept.append((ps, next_level))
                level = next_level
            if level:
                return kept
            after = max(self.last_rise_ps or 0, self.last_fall_ps or 0, *(ps for ps, _ in kept))
            half = LOGIC_DIVIDE * self.period_ps // 2
            first = self.cycle_now()
            while self.clock_ps(first) - 1 <= max((self.last_rise_ps or 0) + half, after):
                first += 1
            self.driven_first = first
            self.driven = self.clock_edges(first)
            self.driven_next = next(self.driven)
            return kept + self.driven_events([], end)
        found = []
        while self.driven_next[0] < end:
            found.append(self.driven_next)
            self.driven_next = next(self.driven)
        return found

    def clock_edges(self, first):
        cycle = first
        while True:
            rise = self.clock_ps(cycle)
            yield rise + self.ring_offsets(cycle - first), 1
            yield rise + 5 * self.period_ps // 2, 0
            cycle += 1

    def bus_edge(self):
        if self.bus_state == "ended":
            self.dut.psel.value = 0
            self.dut.penable.value = 0
            self.dut.pwrite.value = 0
            self.bus_state = "idle"
        elif self.bus_state == "setup":
            self.dut.penable.value = 1
            self.bus_state = "access"
        if self.bus_state == "idle" and self.queue:
            self.bus = self.queue.popleft()
            self.dut.psel.value = 1
            self.dut.penable.value = 0
            self.dut.pwrite.value = int(self.bus["write"])
            self.dut.paddr.value = self.bus["address"]
            self.dut.pwdata.value = self.bus["data"]
            self.bus_state = "setup"

    def observe(self, sample):
        self.trace.append(sample)
        self.unknown_mask |= sample.unknown
        if len(self.trace) > 1:
            last = self.trace[-2]
            if sample.bias_en and not last.bias_en:
                self.bias_rise = sample.cycle
            if last.hold and not sample.hold:
                self.releases.append((sample.cycle, None if self.bias_rise is None else sample.cycle - self.bias_rise))
        if self.bus_state == "idle" and (sample.prdata or sample.pslverr or not sample.pready):
            self.idle_errors.append(sample.cycle)
        if self.bus_state == "ended" and self.bus["cycle"] == sample.cycle:
            self.bus["done"].set()
        for waiter in list(self.waiters):
            if not waiter.ring and waiter.predicate(sample):
                self.finish(waiter, sample)

    # rising edges of ring_div16 since the last rising edge of clk_logic
    def rises(self):
        return self.ring_rises - self.clock_rises

    # while the reference is stopped, after each reference period
    def watch(self, sample):
        self.unknown_mask |= sample.unknown
        for waiter in list(self.waiters):
            if waiter.ring and waiter.predicate(sample, self.rises()):
                self.finish(waiter, (sample, self.rises()))
        self.check_deadlines()

    def finish(self, waiter, result):
        waiter.result = result
        self.waiters.remove(waiter)
        waiter.event.set()

    def check_deadlines(self):
        for waiter in list(self.waiters):
            limit = self.rises() if waiter.ring else self.side.edge
            if limit >= waiter.deadline:
                waiter.timed_out = True
                self.waiters.remove(waiter)
                waiter.event.set()

    # waiting, each bound by a count

    def running(self):
        if self.failure is not None:
            raise Timeout(f"the analog side stopped: {self.failure}")

    async def until(self, predicate, cycles, what):
        self.running()
        waiter = Waiter(predicate, self.side.edge + LOGIC_DIVIDE * cycles)
        self.waiters.append(waiter)
        await waiter.event.wait()
        self.running()
        if waiter.timed_out:
            raise Timeout(f"{what}: not seen within {cycles} cycles of clk_logic")
        return waiter.result

    async def cycles(self, count):
        end = self.cycle_now() + count
        return await self.until(lambda sample: sample.cycle >= end, count + 2, f"{count} cycles")

    async def ring_until(self, predicate, rises, what):
        self.running()
        waiter = Waiter(predicate, rises + 1, ring=True)
        self.waiters.append(waiter)
        await waiter.event.wait()
        self.running()
        if waiter.timed_out:
            raise Timeout(f"{what}: not seen within {rises} cycles of ring_div16")
        return waiter.result

    # bus

    async def transfer(self, write, address, data=0):
        self.running()
        request = {"write": write, "address": address, "data": data, "done": Event()}
        self.queue.append(request)
        waiter = Waiter(lambda sample: False, self.side.edge + LOGIC_DIVIDE * BUS_CYCLES)
        self.waiters.append(waiter)
        done = request["done"].wait()
        await First(done, waiter.event.wait())
        self.running()
        if request["done"].is_set():
            if waiter in self.waiters:
                self.waiters.remove(waiter)
            return Transfer(request["pslverr"], request["prdata"], request["cycle"])
        raise Timeout(f"bus {'write' if write else 'read'} of address {address}: no end within {BUS_CYCLES} cycles")

    async def write(self, address, data):
        return await self.transfer(True, address, data)

    async def read(self, address):
        return await self.transfer(False, address)

    # the analog side and the reference

    def stop_reference(self):
        self.stop_asked = True

    def assert_reset(self):
        self.reset_level = 0

    # The reference stops after a falling edge of clk_logic for a number of
    # its periods and then runs on where it stopped, so that clk_logic misses
    # no cycle and the cycle count stands still through the pause.
    async def pause(self, periods):
        if periods < 1:
            raise ValueError(f"a pause of {periods} reference periods")
        self.pause_asked = periods
        done = self.pauses + 1
        return await self.until(lambda sample: self.pauses >= done, periods // LOGIC_DIVIDE + 4,
                                f"clk_logic back after a pause of {periods} reference periods")

    # ring_div16 rises offsets(n) ps from the nth rising edge of clk_logic that
    # it follows, n from 0
    def drive_ring(self, offsets):
        self.ring_offsets = offsets

    # the bench's counts of edges of locked and lol
    def edges(self):
        return {name: int(getattr(self.dut, name).value) for name in ("locked_rises", "locked_falls", "lol_rises")}
