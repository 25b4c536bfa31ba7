"""cocotb side of the logic bench: the model's comparators on THERM, and the pin-level checks of every search."""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.types import LogicArray

from rhotrim.defaults import DEFAULT_CODES
from rhotrim.logic_checks import (SHIFT_FIELD, SHIFT_PINS, SLICES, STEPS, Sample, encode, merge_code, split_codes,
                                  trace_failures)
from rhotrim.search import COARSE_MAX as COARSE_TOP, VOTES

PERIOD_NS = 5
THERM_DELAY_NS = 1
ADDRESS_SHIFT, ADDRESS_FIRST_PASS, ADDRESS_LAST_MISS = 7, 8, 9

# rising edges from a decision to the merged code of its capture, one more than the 3-bit code
MERGE_DELAY = 2

# seed of the partner macro's THERM words outside the merge cases
PARTNER_SEED = 7

# input above every trip while CAL is low, so no slice votes
IDLE_WORD = (1 << SLICES) - 1


def known(handle):
    """A signal's value as a number, or None while any bit is X or Z."""
    bits = str(handle.value)
    return int(bits, 2) if bits and set(bits) <= {"0", "1"} else None


class Macro:
    """rhotrim_analog as the logic sees it: one decision a slice on each rising edge, on THERM 1 ns later.

    A decision is the die's settled decision at the codes on the pins once they have stood WAIT clocks,
    and the old codes' decision without noise before that. While EN is low, and for WAKE clocks after
    it rises, every slice votes, which no correct search counts. THERM is unknown from each rising edge
    until the new decision, so a capture on the wrong edge shows.

    The partner macro of a pair drives its THERM in the same way, with the words of the merge cases
    or with seeded random words.
    """

    def __init__(self, dut, wait, wake):
        self.dut, self.wait, self.wake = dut, wait, wake
        self.edge = 0
        self.die = None
        self.words = []
        self.partner_words = []
        self.partner_random = random.Random(PARTNER_SEED)
        self.samples = []
        self.driven = {}
        self.partner_driven = {}
        self.code = {}
        self.merged = {}
        self.codes = [None] * SLICES
        self.previous = [None] * SLICES
        self.changed = [0] * SLICES
        self.en_rise = None

    def use(self, die):
        """Decisions from a die's table; codes start unsettled, with no vote until they settle."""
        self.die = die
        self.previous = [None] * SLICES
        self.changed = [self.edge] * SLICES

    def decide(self):
        if self.words:
            return self.words.pop(0)
        last = self.samples[-1] if self.samples else None
        if last is None or self.die is None or last.en is None or last.cal is None:
            return IDLE_WORD
        if not last.en or self.en_rise is None or self.edge - self.en_rise < self.wake + 1:
            return 0
        if not last.cal or last.coarse is None or last.fine is None:
            return IDLE_WORD
        word = 0
        for k, (coarse, fine) in enumerate(last.codes()):
            # the macro takes coarse codes 13 to 15 as 12
            coarse = min(coarse, COARSE_TOP)
            age = self.edge - self.changed[k]
            if age < self.wait:
                old = self.previous[k]
                vote = old is not None and self.die["lagging"][k][min(old[0], COARSE_TOP)][old[1]]
            else:
                vote = self.die["words"][k][coarse][fine] >> (age - self.wait) % VOTES & 1
            if not vote:
                word |= 1 << k
        return word

    def sample(self):
        dut = self.dut
        coarse, fine = known(dut.coarse), known(dut.fine)
        sample = Sample(self.edge, None if coarse is None else split_codes(coarse),
                        None if fine is None else split_codes(fine), known(dut.cal), known(dut.en), known(dut.busy),
                        (known(dut.shift_down), known(dut.shift_up)))
        if sample.coarse is not None and sample.fine is not None:
            for k, codes in enumerate(sample.codes()):
                if codes != self.codes[k]:
                    self.previous[k], self.codes[k], self.changed[k] = self.codes[k], codes, self.edge
        before = self.samples[-1].en if self.samples else 0
        if sample.en == 1 and before != 1:
            self.en_rise = self.edge
        self.samples.append(sample)
        self.code[self.edge] = known(dut.code)
        self.merged[self.edge] = known(dut.merged_code)

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.edge += 1
            word = self.decide()
            partner = self.partner_words.pop(0) if self.partner_words else self.partner_random.randrange(1 << SLICES)
            dut.therm.value = LogicArray("X" * SLICES)
            dut.partner_therm.value = LogicArray("X" * SLICES)
            await Timer(THERM_DELAY_NS, "ns")
            dut.therm.value = word
            dut.partner_therm.value = partner
            self.driven[self.edge] = word
            self.partner_driven[self.edge] = partner
            await FallingEdge(dut.clk)
            await ReadOnly()
            self.sample()


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.wait = int(dut.WAIT.value)
        self.wake = int(dut.WAKE.value)
        self.macro = Macro(dut, self.wait, self.wake)
        self.failures = []
        self.checks = 0
        self.merge_words = 0
        self.en_edges = []

    def check(self, failures):
        self.checks += 1
        self.failures += failures

    async def clocks(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def watch_en(self):
        # EN may change only while CLK is low, so the macro's clock gate never cuts a pulse
        while True:
            await ValueChange(self.dut.en)
            self.en_edges.append((cocotb.utils.get_sim_time("ns"), str(self.dut.clk.value)))

    async def reset(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        for name in ("enable", "calibrate", "reg_write", "reg_address", "reg_write_data"):
            getattr(dut, name).value = 0
        await self.clocks(3)
        held = self.macro.samples[-1]
        codes = (self.macro.code[held.index], self.macro.merged[held.index])
        field = await self.read_register(ADDRESS_SHIFT)
        dut.reg_address.value = 0
        dut.rst_n.value = 1
        await self.clocks(2)
        last = self.macro.samples[-1]
        failures = []
        if codes != (0, 0):
            failures.append(f"reset: 3-bit and merged codes are {codes} in reset, not 0")
        if held.shift != (0, 0) or last.shift != (0, 0) or field != 0:
            failures.append(f"reset: SHIFT pins {held.shift} in reset and {last.shift} after, field {field}, not none")
        codes = None if last.coarse is None or last.fine is None else last.codes()
        if codes != tuple(DEFAULT_CODES):
            failures.append(f"reset: codes {codes}, not the default codes {DEFAULT_CODES}")
        if (last.en, last.cal, last.busy) != (0, 0, 0):
            failures.append(f"reset: EN, CAL, busy are {last.en}, {last.cal}, {last.busy}, not all 0")
        self.check(failures)

    async def read_register(self, address):
        self.dut.reg_address.value = address
        await Timer(1, "ns")
        return known(self.dut.reg_read_data)

    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0
        dut.reg_address.value = 0

    async def set_shift(self, die):
        """The die's SHIFT written and read back, then a write of both bits, which must be refused."""
        name, shift = die["name"], die["shift"]
        field, pins = SHIFT_FIELD[shift], SHIFT_PINS[shift]
        failures = []
        await self.write_register(ADDRESS_SHIFT, 0b11111100 | field)
        read = await self.read_register(ADDRESS_SHIFT)
        if read != field or self.macro.samples[-1].shift != pins:
            failures.append(f"{name}: SHIFT {field:02b} written, the field reads {read} and the pins "
                            f"{self.macro.samples[-1].shift}, not {pins}")
        await self.write_register(ADDRESS_SHIFT, 0b11)
        read = await self.read_register(ADDRESS_SHIFT)
        if read != field or self.macro.samples[-1].shift != pins:
            failures.append(f"{name}: after the refused write of 11 the field reads {read} and the pins "
                            f"{self.macro.samples[-1].shift}, not {field} and {pins}")
        self.dut.reg_address.value = 0
        self.check(failures)

    async def calibrate(self, die):
        """One calibration with EN off, long on, or raised one clock before the request, at the die's
        SHIFT, with a write of another SHIFT during the search that must be ignored."""
        dut, macro = self.dut, self.macro
        enable = die["enable"]
        if enable not in ("off", "on", "late"):
            raise ValueError(f"{die['name']}: no enable order {enable}")
        await self.set_shift(die)
        await FallingEdge(dut.clk)
        dut.enable.value = enable != "off"
        await self.clocks(self.wake + 8 if enable == "on" else 1)
        macro.use(die)
        start = len(macro.samples) - 1
        dut.calibrate.value = 1
        await self.clocks(1)
        dut.calibrate.value = 0

        # another SHIFT during the search
        await self.clocks(2)
        busy_at_write = macro.samples[-1].busy
        await self.write_register(ADDRESS_SHIFT, SHIFT_FIELD[1] if die["shift"] != 1 else SHIFT_FIELD[-1])

        limit = self.wake + STEPS * (self.wait + VOTES + 1) + 40
        for _ in range(limit):
            await self.clocks(1)
            if macro.samples[-1].busy == 0:
                break
        await self.clocks(4)
        samples = macro.samples[start:]
        self.check(trace_failures(samples, self.wait, self.wake, die["name"]))

        # SHIFT held through the search and after, and the write during the search ignored
        pins = SHIFT_PINS[die["shift"]]
        moved = [s.index for s in samples if s.shift != pins]
        read = await self.read_register(ADDRESS_SHIFT)
        failures = [] if busy_at_write == 1 else [f"{die['name']}: the search was over before the SHIFT write"]
        if moved or read != SHIFT_FIELD[die["shift"]]:
            first = f", first after edge {moved[0]}" if moved else ""
            failures.append(f"{die['name']}: SHIFT pins moved off {pins}{first}, and the field reads {read} "
                            f"after the search")
        self.check(failures)

        # results from the register, against the pins
        words = [await self.read_register(k) for k in range(SLICES)]
        first, miss = await self.read_register(ADDRESS_FIRST_PASS), await self.read_register(ADDRESS_LAST_MISS)
        dut.reg_address.value = 0
        dut.enable.value = 0
        if None in words or first is None or miss is None:
            self.check([f"{die['name']}: unknown register contents after the search"])
            return None
        result = {"coarse": [word >> 4 for word in words], "fine": [word & 15 for word in words],
                  "first_code_pass": [bool(first >> k & 1) for k in range(SLICES)],
                  "last_code_miss": [bool(miss >> k & 1) for k in range(SLICES)]}
        pins = None if samples[-1].coarse is None or samples[-1].fine is None else samples[-1].codes()
        register = tuple(zip(result["coarse"], result["fine"]))
        self.check([] if pins == register else [f"{die['name']}: pins hold {pins}, the register {register}"])
        return result

    def check_encoder(self, first, last, name):
        wrong = [edge for edge in range(first, last) if edge + 1 in self.macro.code
                 and self.macro.code[edge + 1] != encode(self.macro.driven[edge])]
        self.check([f"{name}: {len(wrong)} wrong codes, first for THERM {self.macro.driven[wrong[0]]:07b} "
                    f"after edge {wrong[0]}"] if wrong else [])

    def check_merge(self, first, last, name):
        """Merged code MERGE_DELAY rising edges after each decision edge from first to last."""
        macro = self.macro
        wrong = [edge for edge in range(first, last)
                 if macro.merged.get(edge + MERGE_DELAY) != merge_code(macro.driven[edge], macro.partner_driven[edge])]
        self.merge_words += max(last - first, 0)
        if wrong:
            edge = wrong[0]
            self.check([f"{name}: {len(wrong)} wrong merged codes of {last - first}, first "
                        f"{macro.merged.get(edge + MERGE_DELAY)} for THERM {macro.driven[edge]:07b} and partner "
                        f"THERM {macro.partner_driven[edge]:07b} after edge {edge}"])
        else:
            self.check([])

    async def merge(self, cases):
        macro = self.macro
        first = macro.edge + 1
        macro.words = [down for down, _ in cases]
        macro.partner_words = [up for _, up in cases]
        await self.clocks(len(cases) + MERGE_DELAY + 2)
        self.check_merge(first, first + len(cases), "merge")

    async def encoder(self):
        macro = self.macro
        words = list(range(1 << SLICES)) + [0b1010101, 0b0101010, 0b1111110, 0b0000001] * 4
        first = macro.edge + 1
        macro.words = list(words)
        await self.clocks(len(words) + 2)
        self.check_encoder(first, first + len(words), "encoder")

    def check_en(self):
        high = [time for time, clock in self.en_edges if clock != "0"]
        self.check([f"EN changed {len(high)} times while CLK was not low, first at {high[0]} ns"] if high else [])


@cocotb.test()
async def bench(dut):
    with open(os.environ["RHOTRIM_LOGIC_JOB"]) as handle:
        job = json.load(handle)

    dut.therm.value = IDLE_WORD
    dut.rst_n.value = 1
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    bench = Bench(dut)
    cocotb.start_soon(bench.macro.run())
    cocotb.start_soon(bench.watch_en())

    await bench.reset()
    if job.get("encoder"):
        await bench.encoder()
    if job.get("merge"):
        await bench.merge([tuple(case) for case in job["merge"]])

    results = []
    first_edge = bench.macro.edge
    for die in job["dies"]:
        results.append(await bench.calibrate(die))
    bench.check_encoder(first_edge + 1, bench.macro.edge - 1, "encoder during the searches")
    bench.check_merge(first_edge + 1, bench.macro.edge - MERGE_DELAY, "merge during the searches")
    bench.check_en()

    with open(os.environ["RHOTRIM_LOGIC_RESULT"], "w") as handle:
        json.dump({"results": results, "failures": bench.failures, "checks": bench.checks,
                   "merge_words": bench.merge_words,
                   "clocks": bench.macro.edge, "wait": bench.wait, "wake": bench.wake}, handle, indent=1)
