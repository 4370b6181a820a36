"""kentri_logic driven around the loop model, one reference cycle at a time."""

import heapq
import math

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.loop import Loop

PICOSECOND = 1e-12

# sel is read back as the next modulus just before fb falls
FB_HIGH = 2e-9

# registers
CONTROL, BANK, STATUS, INTEGER = 0, 1, 2, 3
FRACTION = (4, 5, 6)
STEP = (7, 8)
LOAD = 9

ENABLE, SPREAD_ON, FALLBACK, BANK_MANUAL, RESTART = 1, 2, 4, 8, 16
STATUS_BITS = ("locked", "lock_lost", "calibration_failed", "calibration_done", "ref_lost", "word_refused")

FRACTION_ONE = 1 << 24
# sel is the modulus less 12
LOW_MODULUS = 12


class CaseError(RuntimeError):
    pass


class Status:
    def __init__(self, word):
        self.word = word
        for bit, name in enumerate(STATUS_BITS):
            setattr(self, name, bool(word >> bit & 1))

    def __str__(self):
        names = [name for name in STATUS_BITS if getattr(self, name)]
        return ",".join(names) if names else "none"


def level(handle, name):
    """An output as an integer; an unknown or floating bit is a failure of the case."""
    value = handle.value
    if not value.is_resolvable:
        raise CaseError(f"{name} reads {value}")
    return int(value)


def centre_ratio(integer, fraction, step, spread):
    """Divider word that the bank search counts against: the word itself, or the triangle's centre."""
    word = integer + fraction / FRACTION_ONE
    if spread:
        word -= (1 + 1000 * step) / FRACTION_ONE
    return word


class Bench:
    """The RTL and one model loop, with the model's reference and fb edges driven onto the RTL.

    Model time t is simulator time origin + t. skew > 0 delays the RTL's fb against the model's, and
    skew < 0 delays the RTL's refclk, so both edge streams stay in time order.
    """

    def __init__(self, dut, params, code, skew=0.0, **options):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, code, **options)
        self.period = self.loop.period
        self.fb_delay = max(skew, 0.0)
        self.ref_delay = max(-skew, 0.0)

        now = self.now()
        self.origin = math.ceil((now + self.period) / 1e-9) * 1e-9
        self.events = []
        self.sequence = 0

        self.reference = True
        self.forced = {}
        self.ctrl_at_cal = None
        self.cal_seen = False
        self.writes = []
        self.read_address = None
        self.read_value = None
        self.port = "reset"

        # one entry per reference cycle
        self.cycle = 0
        self.state = None
        self.trace = []
        self.record = None
        self.edge_watch = None
        self.hooks = []

    # simulator time

    def now(self):
        return get_sim_time("ps") * PICOSECOND

    def picoseconds(self, model_time):
        return round((self.origin + model_time) / PICOSECOND)

    def push(self, model_time, signal, value):
        heapq.heappush(self.events, (self.picoseconds(model_time), self.sequence, signal, value))
        self.sequence += 1

    async def advance(self, model_time):
        """Drive every pin event before the given time, then wait until it.

        A cycle can start up to FB_HIGH late, when an fb edge falls just before its boundary.
        """
        target = self.picoseconds(model_time)
        while self.events and self.events[0][0] < target:
            moment = self.events[0][0]
            delay = moment - get_sim_time("ps")
            if delay < 0:
                raise CaseError(f"a pin event at {moment} ps lies in the past ({get_sim_time('ps')} ps)")
            if delay > 0:
                await Timer(delay, unit="ps")
            while self.events and self.events[0][0] == moment:
                _, _, signal, value = heapq.heappop(self.events)
                getattr(self.dut, signal).value = value
        delay = target - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, unit="ps")

    # outputs

    def sample(self):
        dut = self.dut
        state = {
            "en": level(dut.en, "en"),
            "cal": level(dut.cal, "cal"),
            "bank": level(dut.bank, "bank"),
            "fallback": level(dut.fallback, "fallback"),
        }
        if self.port == "idle":
            state["status"] = Status(level(dut.reg_rdata, "reg_rdata"))
        else:
            state["status"] = self.state["status"] if self.state else None
        return state

    def note(self, state):
        """Keep every change of the outputs for the report."""
        shown = {key: (str(value) if key == "status" else value) for key, value in state.items()}
        if not self.trace or self.trace[-1][2] != shown:
            self.trace.append((self.cycle, self.loop.time, shown))

    def history(self, last=12):
        lines = []
        for cycle, time, shown in self.trace[-last:]:
            items = " ".join(f"{key}={value}" for key, value in shown.items())
            lines.append(f"cycle {cycle} ({time * 1e6:.3f} us): {items}")
        return lines

    # one reference cycle

    async def step(self):
        loop = self.loop
        start = loop.time
        await self.advance(start)
        if self.port == "read":
            self.read_value = level(self.dut.reg_rdata, "reg_rdata")
        self.state = self.sample()
        self.note(self.state)
        self.drive_port()
        for hook in self.hooks:
            hook(self.state)

        cal = bool(self.state["cal"])
        if cal and not self.cal_seen and self.ctrl_at_cal is not None:
            loop.ctrl = loop.c1 = loop.varactor = self.ctrl_at_cal
        self.cal_seen = self.cal_seen or cal
        changes = {"cal": cal, "code": self.state["bank"], "fallback": bool(self.state["fallback"])}
        changes.update(self.forced)

        ref_edge = loop.cycle * self.period + loop.ref_offset
        if self.reference:
            self.push(ref_edge + self.ref_delay, "refclk", 1)
            self.push(ref_edge + self.period / 2 + self.ref_delay, "refclk", 0)
        phase = loop.phase
        cycle = loop.edges(reference=self.reference, **changes)
        try:
            edge = next(cycle)
            while True:
                rise = edge + self.fb_delay
                self.push(rise, "fb", 1)
                await self.advance(rise + FB_HIGH)
                select = level(self.dut.sel, "sel")
                self.dut.fb.value = 0
                if self.edge_watch is not None:
                    self.edge_watch(edge)
                edge = cycle.send(LOW_MODULUS + select)
        except StopIteration:
            pass

        if self.record is not None:
            errors = [edge - ref_edge for edge in loop.fb_edges]
            self.record["time"].append(loop.time)
            self.record["frequency"].append((loop.phase - phase) / (loop.time - start))
            self.record["edges"].append(len(errors))
            self.record["error"].append(max((abs(error) for error in errors), default=math.inf))
            self.record["vb"].append(loop.vb)
            self.record["wide"].append(loop.wide)
        self.cycle += 1

    def start_record(self):
        self.record = {key: [] for key in ("time", "frequency", "edges", "error", "vb", "wide")}

    def recorded(self, key):
        return np.asarray(self.record[key])

    # a stalled divider

    def stop_fb(self):
        """The divider stops, so neither the RTL nor the model's detector sees an fb edge until start_fb."""
        self.loop.target = math.inf

    def start_fb(self):
        """The divider runs again and counts a whole modulus from the oscillator's present phase."""
        self.loop.target = self.loop.phase + 2 * (LOW_MODULUS + level(self.dut.sel, "sel"))

    # register port, driven at the falling edge of refclk and taken at the next rising edge

    def drive_port(self):
        dut = self.dut
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            self.port = "write"
        elif self.read_address is not None:
            dut.reg_addr.value = self.read_address
            dut.reg_write.value = 0
            self.read_address = None
            self.port = "read"
        else:
            dut.reg_addr.value = STATUS
            dut.reg_wdata.value = 0
            dut.reg_write.value = 0
            self.port = "idle"

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.step()

    async def write_word(self, integer, fraction=0, step=None, load=True):
        await self.write(INTEGER, integer)
        for index, address in enumerate(FRACTION):
            await self.write(address, fraction >> (8 * index) & 0xFF)
        if step is not None:
            await self.write(STEP[0], step & 0xFF)
            await self.write(STEP[1], step >> 8)
        if load:
            await self.write(LOAD, 0)

    async def read(self, address):
        """One register, driven at a falling edge and read combinationally at the next."""
        while self.writes:
            await self.step()
        self.read_address = address
        await self.step()
        await self.step()
        return self.read_value

    # sequences

    async def reset(self, cycles=4, settle=8):
        """Reset, then leave the logic's reset synchronisers a few cycles before the first access."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.refclk.value = 0
        dut.fb.value = 0
        self.port = "idle"
        for _ in range(cycles):
            await self.step()
        dut.rst_n.value = 1
        for _ in range(settle):
            await self.step()

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        """Step until condition(state) holds; returns the cycles taken, or None past the limit."""
        for taken in range(limit + 1):
            if self.state is not None and condition(self.state):
                return taken
            await self.step()
        return None

    def status(self):
        return self.state["status"]
