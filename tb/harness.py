"""pll_ctrl in the simulator around model.plant, one REFB edge at a time."""

import dataclasses
import json
import os

from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

import cocotb
from model.datapath import decode
from model.plant import Plant, Reference

T_REF = 4e-9
PCLK_NS = 5
RESET_NS = 40

# sequencer states
OFF, START, LEGSEL, SEARCH, ALIGN, ACQUIRE, TRIM, LOCKED, RELOCK, CALFAIL = range(10)
STATE_NAMES = ["OFF", "START", "LEGSEL", "SEARCH", "ALIGN", "ACQUIRE", "TRIM", "LOCKED", "RELOCK",
               "CALFAIL"]

# register map
CTRL, NDIV, BAND, FINE, GAIN, SLOPE, LEGRATIO0, LEGRATIO1, LEGRATIO2, KP, KI, STATUS, STATE = range(13)
EN, CAL_START, PRESET, RESUME, AUTO_RELOCK = (1 << bit for bit in range(5))

# reset codes of the code register
PARK_LEG, MID_CAP, MID_FINE = 1, 16, 32
HELD_CNT = 0b11110


@dataclasses.dataclass
class Status:
    locked: int
    lol: int
    cal_fail: int
    cause: int
    bad_n: int

    @classmethod
    def of(cls, value):
        return cls(value & 1, value >> 1 & 1, value >> 2 & 1, value >> 3 & 3, value >> 5 & 1)


class Record:
    """What the bench saw at every REFB edge since the last reset."""

    def __init__(self):
        self.times = []
        self.errors = []
        self.states = []
        self.lol = []
        self.ckr = []
        self.codes = []

    def __len__(self):
        return len(self.times)


class Bench:
    """The DUT, its plant and its register bus.

    REFB and CKR come from the plant. At each REFB edge the bench hands the plant
    en, sync and s as the REFB flops have just taken them, and at each CKR edge the
    codes that the CKR flops have just taken. q and cnt are set in between.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.plant = None
        self.record = Record()
        self.release = None
        self.align_shift = None
        self.hooks = []
        self._waiters = []
        self._driver = None
        self._clock = None
        self.fault = None
        self.read_only = False

    # plant

    def dco(self):
        return self.plant.params.dco

    def set_dco(self, table):
        """A new DCO table from the next CKR edge on, as a supply or temperature move."""
        self.plant.params = dataclasses.replace(self.plant.params, dco=table)

    def shift_at_align(self, share):
        """Delay REFB by share of a DCO period during the next ALIGN.

        The divider is held then, so this sets the DIV phase that its release gives,
        which is how the bench spreads the divider start phase.
        """
        if not 0 <= share < 1:
            raise ValueError(f"start phase {share} is not a share of one period")
        self.align_shift = share

    def dump(self):
        """Append the record to the file that FUNDAX_TB_TRACE names, when it names one."""
        path = os.environ.get("FUNDAX_TB_TRACE")
        if not path or not self.record.times:
            return
        record = self.record
        with open(path, "a") as handle:
            handle.write(json.dumps({"times": record.times, "errors": record.errors,
                                     "states": record.states, "lol": record.lol,
                                     "ckr": record.ckr, "codes": record.codes}) + "\n")

    async def reset(self, table=None):
        """Reset the DUT with a new plant, REFB and pclk running and CKR still."""
        dut = self.dut
        self.dump()
        if self._driver is not None:
            self._driver.cancel()
        if self._clock is None:
            self._clock = Clock(dut.pclk, PCLK_NS, "ns")
            self._clock.start()
        params = self.params if table is None else dataclasses.replace(self.params, dco=table)
        if self.read_only:
            await Timer(1, "ps")
            self.read_only = False

        dut.rst_n.value = 0
        dut.refb.value = 0
        dut.ckr.value = 0
        dut.q.value = 0x5555
        dut.cnt.value = HELD_CNT
        dut.write.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0
        now = get_sim_time("ps") * 1e-12
        reference = Reference(T_REF, first=now + 2e-9)
        self.plant = Plant(params, reference, PARK_LEG, MID_CAP, MID_FINE)
        self.record = Record()
        self.align_shift = None
        self.hooks = []
        self._waiters = []
        self.fault = None
        self._driver = cocotb.start_soon(self._drive())

        await Timer(RESET_NS, "ns")
        dut.rst_n.value = 1
        await ReadOnly()
        self.release = get_sim_time("ps") * 1e-12
        for _ in range(3):
            await RisingEdge(dut.pclk)

    async def _at(self, time):
        delay = round(time * 1e12 - get_sim_time("ps"))
        await Timer(max(delay, 1), "ps")

    async def _drive(self):
        # A plant or DUT fault ends the drive and is raised in the case that waits on it.
        try:
            await self._step()
        except Exception as error:  # noqa: BLE001
            self.fault = error
            for _, event, _ in self._waiters:
                event.set()
            self._waiters = []

    async def _step(self):
        dut = self.dut
        plant = self.plant
        record = self.record
        high = plant.reference.high
        while True:
            edge = plant.next_refb
            await self._at(edge)
            dut.refb.value = 1
            await ReadOnly()
            state = int(dut.state.value)
            sample = plant.refb(int(dut.en.value), int(dut.sync.value), int(dut.s.value))
            record.times.append(sample.refb)
            record.errors.append(decode(sample.q)[0])
            record.states.append(state)
            record.lol.append(int(dut.lol.value))
            record.ckr.append(sample.ckr is not None)
            record.codes.append((plant.leg, plant.cap, plant.fine))
            if state == ALIGN and self.align_shift is not None and plant.frequency:
                plant.reference.step(plant.cycle, self.align_shift / plant.frequency)
                self.align_shift = None
            for hook in self.hooks:
                hook(self)
            self._wake()

            await Timer(1, "ps")
            dut.q.value = sample.q
            ckr = sample.ckr
            if ckr is None or ckr >= edge + high:
                await self._at(edge + high)
                dut.refb.value = 0
            if ckr is not None:
                dut.cnt.value = sample.cnt
                await self._at(ckr)
                dut.ckr.value = 1
                await ReadOnly()
                fine = int(dut.fine.value)
                plant.ckr(int(dut.leg.value), int(dut.cap.value), fine.bit_count())
                await self._at(max(edge + high, ckr + 0.25 * high))
                dut.ckr.value = 0
                dut.refb.value = 0

    # waiting

    def _wake(self):
        cycle = len(self.record)
        for waiter in list(self._waiters):
            predicate, event, deadline = waiter
            if cycle >= deadline or predicate(self):
                self._waiters.remove(waiter)
                event.set()

    async def until(self, predicate, limit):
        """Wait until predicate(bench) holds at a REFB edge, at most limit cycles; True if it did."""
        self._raise()
        if predicate(self):
            return True
        event = Event()
        self._waiters.append((predicate, event, len(self.record) + limit))
        await event.wait()
        # the driver wakes waiters in the read-only phase
        self.read_only = True
        self._raise()
        return predicate(self)

    def _raise(self):
        if self.fault is not None:
            raise RuntimeError(f"the plant stopped at cycle {len(self.record)}: {self.fault!r}")

    async def cycles(self, count):
        await self.until(lambda bench: False, count)

    @property
    def state(self):
        return self.record.states[-1] if self.record.states else OFF

    async def state_in(self, states, limit):
        return await self.until(lambda bench: bench.state in states, limit)

    async def leave(self, state, limit):
        return await self.until(lambda bench: bench.state != state, limit)

    # register bus

    async def write(self, address, value):
        """One bus write; returns the time of the pclk edge that takes it (s)."""
        await FallingEdge(self.dut.pclk)
        self.read_only = False
        taken, _ = await self._take(address, value)
        return taken

    async def write_now(self, address, value):
        """A bus write set up at once and taken at the next pclk edge, whatever the phase.

        Returns the time of that edge (s) and the sequencer state there.
        """
        if self.read_only:
            await Timer(1, "ps")
            self.read_only = False
        return await self._take(address, value)

    async def _take(self, address, value):
        """Drive a write until the next pclk edge takes it; returns that edge's time and state."""
        dut = self.dut
        dut.address.value = address
        dut.write_data.value = value
        dut.write.value = 1
        await RisingEdge(dut.pclk)
        taken = get_sim_time("ps") * 1e-12
        state = int(dut.state.value)
        await FallingEdge(dut.pclk)
        dut.write.value = 0
        dut.address.value = STATUS
        return taken, state

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        self.read_only = False
        dut.address.value = address
        await Timer(1, "ns")
        value = dut.read_data.value
        dut.address.value = STATUS
        if not value.is_resolvable:
            raise AssertionError(f"register {address} reads {value}")
        return int(value)

    async def status(self):
        return Status.of(await self.read(STATUS))

    async def settle_bus(self):
        """Let a write reach REFB and the live values come back to pclk."""
        await self.cycles(16)

    async def calibration(self):
        """BAND, FINE, GAIN, SLOPE and LEGRATIO as read back after calibration."""
        values = {}
        for name, address in (("band", BAND), ("fine", FINE), ("gain", GAIN), ("slope", SLOPE),
                              ("legratio0", LEGRATIO0), ("legratio1", LEGRATIO1),
                              ("legratio2", LEGRATIO2)):
            values[name] = await self.read(address)
        return values

    async def load_preset(self, values):
        for name, address in (("band", BAND), ("fine", FINE), ("gain", GAIN), ("slope", SLOPE),
                              ("legratio0", LEGRATIO0), ("legratio1", LEGRATIO1),
                              ("legratio2", LEGRATIO2)):
            await self.write(address, values[name])

    # observation of the datapath

    def codes(self):
        return int(self.dut.leg.value), int(self.dut.cap.value), int(self.dut.fine_code.value)

    def gain(self):
        return int(self.dut.gain.value)

    def kpki(self):
        return int(self.dut.kp.value), int(self.dut.ki.value)
