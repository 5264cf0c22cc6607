# ============================================================================
# logic_cases.py              cocotb cases of dcc_logic around the model
# ============================================================================
"""Self-checking cases of the control logic, run by benches.logic_bench.

Each case drives clk_logic, reads the line bits that the logic writes,
decodes them to codes and closes the loop through the model's line,
detector and TDC on the tt block tables. Every check is recorded, a failed
one included, and the case goes on. A case raises only when it runs past its
own cycle count.
"""
import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.logic_bench import (OUTPUTS, PASS_LEFT_HALF_UNITS, RESULTS_VARIABLE, BenchError,
                                 CodeError, Plant, decode_code, load_tables, ring_to_tq,
                                 unknown_bits)
from galdutylock import chain, model

TABLES = load_tables()
PARAMETERS = model.Parameters.from_rtl()
INSERTION = model.insertion_code(TABLES, PARAMETERS)
STATE_NAMES = model.STATE_NAMES

# register map of dcc_registers
CONTROL           = 0
FALL_PRESET       = 1
RISE_PRESET       = 2
STEP              = 3
INSERTION_ADDRESS = 4
OFFSET            = 5

# limits in logic cycles, four input cycles each
LOCK_LIMIT     = 600 // model.INPUT_PER_LOGIC
RELOCK_LIMIT   = 80 // model.INPUT_PER_LOGIC
WINDOW         = 64
CODE_TOLERANCE = 2

# A lasting phase error for the loss-of-lock case: the input period steps
# by 12 ps, about 20 fine steps of pass 2, and stays there. A one-period
# jump of the input phase would be re-timed away within one period, since
# every period is launched by its own input edge.
PERIOD_STEP_PS = 12.0

INPUT_GAP_PS = 50000

# The first period after a paused write ran 1.47 ps early at ss, against
# 0.66 ps for the next, because the launch path remembers the last q_rep edge.
FIRST_PERIOD_BIAS_PS = -1.47

# a seed this far from the held fall code keeps the held codes but not the lock
HELD_DISTANCES = range(PARAMETERS.hold_window - 14, PARAMETERS.hold_window - 4)

# A lock near code 0, 205 ps at tt, and a shorter period whose seed falls
# inside the held-code window while its lock lies below code 0.
NEAR_ZERO_PS = 205.0
BELOW_ZERO_PS = 185.0

# states before lock in which standby is requested
STATES_BEFORE_LOCK = ("WAIT_BYPASS", "TDC_CLEAR", "TDC_ARM", "TDC_EVALUATE", "DUTY_SEARCH",
                      "PHASE_SEARCH", "ACQUIRE")
STANDBY_LIMIT = 12

# a bypass handshake slower than the model's, in logic cycles
SLOW_HANDSHAKE = 3

SHORTEST_PS = TABLES.pass_ps(0, "launch", 0.5) + TABLES.pass_ps(0, "relaunch", 0.5)
LONGEST_PS = (TABLES.pass_ps(chain.CODE_MAX, "launch", 0.5)
              + TABLES.pass_ps(chain.CODE_MAX, "relaunch", 0.5))


class CaseOverrun(BenchError):
    pass


@dataclass
class Sample:
    """Outputs after one rising edge of clk_logic."""
    cycle:        int
    fall:         int = None
    rise:         int = None
    duty_mode:    int = 0
    launch_en:    int = 0
    tdc_mode:     int = 0
    tdc_arm:      int = 0
    byp_req:      int = 0
    lock:         int = 0
    out_of_range: int = 0
    state:        str = ""
    pausing:      int = 0
    paused_write: int = 0
    garbled:      str = ""


def seed_at(period_ps, insertion=INSERTION):
    """Fall code that the TDC seeds at this period."""
    ring, far, mid = model.tdc_samples(TABLES, period_ps)
    value, _ = model.tdc_encode(ring, far, mid, PARAMETERS.recirc_half_units)
    return PARAMETERS.seed_scaled(value) - insertion


def model_lock(bench):
    """The model's lock codes from reset at the plant's period and duty."""
    return model.lock_codes(TABLES, bench.plant.period_ps, bench.plant.duty)[:2]


def reset_state(sample):
    return (not sample.garbled and sample.fall == 0 and sample.rise == 0 and sample.byp_req == 1
            and not (sample.lock or sample.launch_en or sample.duty_mode or sample.tdc_mode
                     or sample.tdc_arm or sample.out_of_range))


def describe(sample):
    if sample is None:
        return "no sample"
    return (f"cycle {sample.cycle} {sample.state or 'state unread'} fall {sample.fall} "
            f"rise {sample.rise} lock {sample.lock} "
            f"bypass {sample.byp_req} launch {sample.launch_en} range {sample.out_of_range}"
            + (f" garbled {sample.garbled}" if sample.garbled else ""))


# ============================================================================
# Bench
# ============================================================================

class Bench:
    def __init__(self, dut, name, budget, frequency_ghz=2.4, duty=0.5):
        self.dut = dut
        self.name = name
        self.budget = budget
        self.plant = Plant(TABLES, 1000.0 / frequency_ghz, duty)
        self.cycle = 0
        self.checks = []
        self.writes = []
        self.handshake = model.HANDSHAKE_CYCLES
        self.acknowledge = [1] * self.handshake
        self.history = []
        self.forced = []
        self.ack_hold = 0
        self.gap_ps = 0
        self.edges = 0
        self.unknown_edges = 0
        self.first_unknown = ""
        self.garbled = 0
        self.first_garbled = ""
        self.last = None
        self.reset_samples = []
        self.tasks = []
        self.tdc_period = None
        self.tdc_word = None
        self.previous_pausing = 0
        self.biased = 0
        self.launch_stop = None
        self.pass_left = False
        self.rings_on_pass = 0

    def check(self, name, passed, detail=""):
        self.checks.append([name, bool(passed), detail])
        return bool(passed)

    # ------------------------------------------------------------------------
    # Clock, inputs and outputs
    # ------------------------------------------------------------------------

    async def drive_clock(self):
        clk = self.dut.clk
        clk.value = 0
        while True:
            period = round(model.INPUT_PER_LOGIC * self.plant.period_ps)
            await Timer(period - period // 2, unit="ps")
            if self.gap_ps:
                gap, self.gap_ps = self.gap_ps, 0
                await Timer(gap, unit="ps")
            clk.value = 1
            await Timer(period // 2, unit="ps")
            clk.value = 0

    async def monitor(self):
        """Every output on every clock edge, both edges."""
        while True:
            await self.dut.clk.value_change
            await ReadOnly()
            self.edges += 1
            bad = [name for name in OUTPUTS if unknown_bits(str(getattr(self.dut, name).value))]
            if bad:
                self.unknown_edges += 1
                if not self.first_unknown:
                    self.first_unknown = f", first at edge {self.edges} on {' '.join(bad)}"

    def read(self):
        values = {name: str(getattr(self.dut, name).value) for name in OUTPUTS}
        unknown = [name for name, text in values.items() if unknown_bits(text)]
        if unknown:
            return Sample(self.cycle, garbled=f"unknown {' '.join(unknown)}")
        words = {name: int(text, 2) for name, text in values.items()}
        sample = Sample(self.cycle, **{name: words[name] for name in (
            "duty_mode", "launch_en", "tdc_mode", "tdc_arm", "byp_req", "lock", "out_of_range")})

        # sequencer state and pausing, read inside the logic
        state = str(self.dut.sequencer.state.value)
        pausing = str(self.dut.sequencer.pausing.value)
        if unknown_bits(state) or unknown_bits(pausing) or int(state, 2) >= len(STATE_NAMES):
            sample.garbled = f"sequencer state {state} pausing {pausing}"
            return sample
        sample.state = STATE_NAMES[int(state, 2)]
        sample.pausing = int(pausing, 2)
        try:
            sample.fall = decode_code(words["fall_ta"], words["fall_tb"], words["fall_w"])
            sample.rise = decode_code(words["rise_ta"], words["rise_tb"], words["rise_w"])
        except CodeError as error:
            sample.garbled = str(error)
        return sample

    def tdc(self):
        if self.tdc_period != (self.plant.period_ps, self.pass_left):
            self.tdc_period = (self.plant.period_ps, self.pass_left)
            self.tdc_word = self.plant.tdc(self.pass_left)
        return self.tdc_word

    def watch_ring(self, previous, sample):
        """Note where launch_en falls and whether tdc_mode closes the ring on a pass."""
        if previous is None or previous.garbled or sample.garbled:
            return
        if previous.launch_en and not sample.launch_en:
            self.launch_stop = sample.cycle
        if sample.tdc_mode and not previous.tdc_mode:
            if sample.launch_en:
                self.pass_left = True
            elif self.launch_stop is None or previous.fall is None or previous.rise is None:
                self.pass_left = False
            else:
                self.pass_left = not self.plant.line_clear(sample.cycle - self.launch_stop,
                                                           previous.fall, previous.rise,
                                                           previous.duty_mode)
            self.rings_on_pass += self.pass_left
        elif not sample.tdc_mode:
            self.pass_left = False

    def drive(self):
        dut = self.dut
        dut.pd_early.value = self.plant.pd_early
        dut.byp_ack.value = 0 if self.ack_hold else self.acknowledge[0]
        tq, far, mid = self.tdc()
        dut.tq.value = tq
        dut.pass_far.value = far
        dut.pass_mid.value = mid
        if self.writes:
            address, data, write = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_data.value = data
            dut.reg_write.value = write
        else:
            dut.reg_write.value = 0

    def write(self, address, data, write=1):
        self.writes.append((address, data & 0x3FF, write))

    def count_cycle(self):
        self.cycle += 1
        if self.cycle > self.budget:
            raise CaseOverrun(f"{self.name} ran past its {self.budget} cycles")

    # ------------------------------------------------------------------------
    # Sequence
    # ------------------------------------------------------------------------

    async def start(self, insertion=INSERTION, reset_cycles=2):
        dut = self.dut
        dut.rst.value = 1
        dut.reg_address.value = 0
        dut.reg_data.value = 0
        dut.reg_write.value = 0
        self.drive()
        self.tasks = [cocotb.start_soon(self.drive_clock()), cocotb.start_soon(self.monitor())]
        await self.reset(reset_cycles, insertion)

    async def reset(self, cycles=2, insertion=INSERTION, ack_hold=0):
        """Reset over rising edges, released at a falling edge, then the insertion written.

        ack_hold keeps byp_ack low for that many logic cycles after the
        release, a bypass handshake that answers late.
        """
        self.dut.rst.value = 1
        self.plant.pd_early = 0
        self.ack_hold = ack_hold
        self.acknowledge = [1] * self.handshake
        self.history = []
        self.forced = []
        self.writes = []
        self.reset_samples = []
        self.previous_pausing = 0
        self.launch_stop = None
        self.pass_left = False
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.count_cycle()
            self.reset_samples.append(self.read())
        await FallingEdge(self.dut.clk)
        self.dut.rst.value = 0
        if insertion is not None:
            self.write(INSERTION_ADDRESS, insertion)
        self.drive()

    async def step(self):
        """One logic cycle: read after the rising edge, drive at the falling edge."""
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.count_cycle()
        sample = self.read()
        sample.paused_write = self.previous_pausing
        self.previous_pausing = sample.pausing
        self.watch_ring(self.last, sample)
        self.last = sample
        if sample.garbled:
            self.garbled += 1
            if not self.first_garbled:
                self.first_garbled = f", first at cycle {sample.cycle}: {sample.garbled}"

        # detector on the codes DECISION_LATENCY edges back, as the model's Loop
        self.history = (self.history + [sample])[-model.DECISION_LATENCY:]
        seen = self.history[0]
        if self.forced:
            self.plant.pd_early = self.forced.pop(0)
        elif not seen.garbled:
            launching = seen.launch_en and not seen.tdc_mode and seen.fall is not None \
                and seen.rise is not None
            self.plant.decide(seen.fall, seen.rise, seen.duty_mode, launching, seen.paused_write)
            self.biased += bool(launching and seen.paused_write and self.plant.first_bias_ps)

        # byp_ack follows byp_req by the handshake's logic cycles
        self.acknowledge = self.acknowledge[1:] + [sample.byp_req]
        if self.ack_hold:
            self.ack_hold -= 1
        await FallingEdge(self.dut.clk)
        self.drive()
        return sample

    async def run(self, cycles):
        return [await self.step() for _ in range(cycles)]

    async def run_until(self, condition, limit):
        """Cycles to the first sample meeting condition, None within limit."""
        for count in range(1, limit + 1):
            if condition(await self.step()):
                return count
        return None

    async def reset_between_edges(self):
        """rst raised a quarter of a logic cycle after a falling edge, read at once."""
        await Timer(round(model.INPUT_PER_LOGIC * self.plant.period_ps) // 4, unit="ps")
        self.dut.rst.value = 1
        await ReadOnly()
        sample = self.read()
        await Timer(1, unit="ps")
        return sample

    def set_period(self, period_ps):
        self.plant.period_ps = period_ps

    def finish(self):
        self.check("outputs_known", self.edges > 0 and self.unknown_edges == 0,
                   f"{self.unknown_edges} of {self.edges} clock edges with an unknown output"
                   + self.first_unknown)
        self.check("codes_decoded", self.garbled == 0,
                   f"{self.garbled} samples with garbled line bits" + self.first_garbled)
        for task in self.tasks:
            task.cancel()
        path = os.environ.get(RESULTS_VARIABLE)
        if not path:
            raise BenchError(f"{RESULTS_VARIABLE} is not set")
        with open(path, "a") as results:
            results.write(json.dumps({"case": self.name, "checks": self.checks}) + "\n")

    # ------------------------------------------------------------------------
    # Common checks
    # ------------------------------------------------------------------------

    async def until_lock(self, label, limit=LOCK_LIMIT, input_limit=600, model_cycles=None,
                         spent=0):
        """Cycles to lock, checked against input_limit input cycles with the
        spent cycles already run since the start counted in."""
        cycles = await self.run_until(lambda s: s.lock or s.out_of_range, limit - spent)
        locked = cycles is not None and self.last.lock and not self.last.out_of_range
        inputs = None if cycles is None else model.INPUT_PER_LOGIC * (cycles + spent)
        beside = "" if model_cycles is None else \
            f", the model's {model.INPUT_PER_LOGIC * model_cycles}"
        detail = f"{inputs} input cycles{beside}" if locked else \
            f"no lock within {input_limit} input cycles, {describe(self.last)}"
        self.check(label, locked and inputs <= input_limit, detail)
        return cycles if locked else None

    async def relock(self, samples, label, since, codes_label):
        """Samples that end in lock within LOCK_LIMIT, then the model's codes
        and the lock window."""
        locked = samples[-1].lock and not samples[-1].out_of_range
        inputs = model.INPUT_PER_LOGIC * len(samples)
        self.check(label, locked and len(samples) <= LOCK_LIMIT,
                   f"{inputs} input cycles from {since}" if locked else
                   f"no lock, {describe(samples[-1])}")
        if locked:
            self.check_codes(codes_label, model_lock(self))
            await self.lock_window()

    def check_codes(self, label, expected, source="the model's"):
        sample = self.last
        fall, rise = expected
        near = (sample.fall is not None and sample.rise is not None
                and abs(sample.fall - fall) <= CODE_TOLERANCE
                and abs(sample.rise - rise) <= CODE_TOLERANCE)
        return self.check(label, near, f"fall {sample.fall} rise {sample.rise}, {source} "
                                       f"{fall} {rise}")

    async def lock_window(self, label="", cycles=WINDOW):
        """Lock held with the port on the corrected clock, mean duty and phase error."""
        duties = []
        errors = []
        dropped = []
        for _ in range(cycles):
            sample = await self.step()
            if not sample.lock or sample.byp_req or sample.out_of_range:
                dropped.append(sample.cycle)
            if sample.fall is not None and sample.rise is not None:
                duties.append(self.plant.output_duty(sample.rise))
                errors.append(self.plant.error_ps(sample.fall, sample.rise, sample.duty_mode))
        self.check(f"{label}lock_held", not dropped and len(duties) == cycles,
                   f"out of lock or in bypass at {len(dropped)} of {cycles} cycles"
                   + (f", first at cycle {dropped[0]}" if dropped else ""))
        if not duties:
            self.check(f"{label}duty", False, "no decoded codes in the window")
            self.check(f"{label}phase_offset", False, "no decoded codes in the window")
            return
        duty = sum(duties) / len(duties)
        offset = sum(errors) / len(errors)
        low, high = model.DUTY_LIMITS
        self.check(f"{label}duty", low <= duty <= high,
                   f"{100 * duty:.2f} % against {100 * low:.1f} to {100 * high:.1f} %")
        self.check(f"{label}phase_offset", abs(offset) <= model.PHASE_OFFSET_LIMIT_PS,
                   f"{offset:.2f} ps against {model.PHASE_OFFSET_LIMIT_PS} ps")


# ============================================================================
# Case bodies
# ============================================================================

async def cold_start(dut, name, frequency_ghz, duty):
    bench = Bench(dut, name, budget=LOCK_LIMIT + WINDOW + 8, frequency_ghz=frequency_ghz,
                  duty=duty)
    await bench.start()
    expected = model.lock_codes(TABLES, bench.plant.period_ps, duty)
    if await bench.until_lock("lock_time", model_cycles=expected[2]):
        bench.check_codes("lock_codes", expected[:2])
        await bench.lock_window()
    bench.finish()


async def can_not_calibrate(dut, name, period_ps):
    """No code can balance the period: out-of-range and the port kept in bypass."""
    bench = Bench(dut, name, budget=LOCK_LIMIT + 40, frequency_ghz=1000.0 / period_ps)
    await bench.start()
    samples = []
    cycles = None
    for count in range(1, LOCK_LIMIT + 1):
        samples.append(await bench.step())
        if samples[-1].out_of_range:
            cycles = count
            break
    bench.check("out_of_range", cycles is not None,
                f"set after {cycles} logic cycles" if cycles else
                f"not set within {LOCK_LIMIT} logic cycles, {describe(bench.last)}")
    after = await bench.run(32)
    samples += after
    left = [s.cycle for s in samples if not s.byp_req or s.lock]
    bench.check("bypass_kept", not left,
                f"{period_ps:.1f} ps input, port off bypass or locked at {len(left)} cycles")
    bench.check("flag_held", all(s.out_of_range for s in after),
                f"out_of_range low at {sum(not s.out_of_range for s in after)} of "
                f"{len(after)} cycles")
    bench.check("launches_stopped", not bench.last.launch_en, describe(bench.last))
    bench.finish()


# ============================================================================
# Cases, in the order of logic_bench.CASES
# ============================================================================

@cocotb.test()
async def reset(dut):
    """Reset from the first edge, an asynchronous reset in lock, every edge checked."""
    bench = Bench(dut, "reset", budget=2 * (LOCK_LIMIT + 24))
    await bench.start(reset_cycles=3)
    bench.check("reset_values", all(reset_state(s) for s in bench.reset_samples),
                "; ".join(describe(s) for s in bench.reset_samples if not reset_state(s)))
    await bench.until_lock("lock_time")
    await bench.run(16)

    sample = await bench.reset_between_edges()
    bench.check("asynchronous_reset", reset_state(sample), describe(sample))
    await bench.reset()
    bench.check("reset_values_again", all(reset_state(s) for s in bench.reset_samples),
                "; ".join(describe(s) for s in bench.reset_samples if not reset_state(s)))
    await bench.until_lock("relock_time")
    bench.finish()


@cocotb.test()
async def cold_1g6(dut):
    await cold_start(dut, "cold_1g6", 1.6, 0.5)


@cocotb.test()
async def cold_2g4(dut):
    await cold_start(dut, "cold_2g4", 2.4, 0.5)


@cocotb.test()
async def cold_3g2(dut):
    await cold_start(dut, "cold_3g2", 3.2, 0.5)


@cocotb.test()
async def duty_20(dut):
    await cold_start(dut, "duty_20", 3.2, 0.2)


@cocotb.test()
async def duty_80(dut):
    await cold_start(dut, "duty_80", 1.6, 0.8)


@cocotb.test()
async def too_fast(dut):
    """1 % faster than two passes at code 0: the duty search runs into code 0."""
    await can_not_calibrate(dut, "too_fast", 0.99 * SHORTEST_PS)


@cocotb.test()
async def too_fast_seed(dut):
    """10 % faster than two passes at code 0: the TDC seed lies below code 0."""
    await can_not_calibrate(dut, "too_fast_seed", 0.90 * SHORTEST_PS)


@cocotb.test()
async def too_slow(dut):
    """25 % slower than two passes at the greatest code: the pass counters wrap
    and the seed lands in range. The output then rises closer to the input edge
    that launched it than to the next, so it reads late and the duty search
    runs into code 0."""
    await can_not_calibrate(dut, "too_slow", 1.25 * LONGEST_PS)


@cocotb.test()
async def standby_relock(dut):
    """Standby in lock and relock at the same frequency by tracking alone."""
    bench = Bench(dut, "standby_relock", budget=LOCK_LIMIT + 32 + 40 + 24 + RELOCK_LIMIT + WINDOW)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(32)
    held = (bench.last.fall, bench.last.rise)

    # bypass first, then the launches stop
    bench.write(CONTROL, 0b010)
    entry = []
    for _ in range(40):
        entry.append(await bench.step())
        if not entry[-1].launch_en:
            break
    bypass = next((s.cycle for s in entry if s.byp_req and not s.lock), None)
    stopped = next((s.cycle for s in entry if not s.launch_en), None)
    bench.check("standby_order", bypass is not None and stopped is not None and bypass < stopped,
                f"bypass at cycle {bypass}, launches stopped at cycle {stopped}")
    during = await bench.run(16)
    bench.check("standby_holds", all(s.byp_req and not s.lock and not s.launch_en
                                     and (s.fall, s.rise) == held for s in during),
                f"held {held}, {describe(during[-1])}")

    bench.write(CONTROL, 0)
    await bench.step()
    relock = []
    for _ in range(RELOCK_LIMIT + 8):
        relock.append(await bench.step())
        if relock[-1].lock or relock[-1].out_of_range:
            break
    locked = relock[-1].lock and not relock[-1].out_of_range
    inputs = model.INPUT_PER_LOGIC * len(relock)
    bench.check("relock_time", locked and len(relock) <= RELOCK_LIMIT,
                f"{inputs} input cycles from the standby exit" if locked else
                f"no relock within {inputs} input cycles, {describe(relock[-1])}")
    bench.check("no_reseed", not any(s.duty_mode for s in relock),
                f"duty search at {sum(s.duty_mode for s in relock)} cycles of the relock")
    if locked:
        bench.check_codes("relock_codes", held, "held")
        await bench.lock_window()
    bench.finish()


@cocotb.test()
async def frequency_change(dut):
    """Lock at 1.6 GHz, standby, 3.2 GHz at the exit: the logic must reseed."""
    bench = Bench(dut, "frequency_change",
                  budget=2 * LOCK_LIMIT + 16 + 40 + 24 + WINDOW, frequency_ghz=1.6)
    await bench.start()
    if not await bench.until_lock("lock_time_1g6"):
        bench.finish()
        return
    await bench.run(16)

    bench.write(CONTROL, 0b010)
    await bench.run_until(lambda s: not s.launch_en, 40)
    bench.set_period(1000.0 / 3.2)
    await bench.run(16)
    bench.write(CONTROL, 0)
    await bench.step()

    # reseed: the TDC runs, then the duty search starts from the new seed
    samples = []
    for _ in range(LOCK_LIMIT):
        samples.append(await bench.step())
        if samples[-1].lock or samples[-1].out_of_range:
            break
    armed = next((s.cycle for s in samples if s.tdc_arm), None)
    search = next((s for s in samples if s.duty_mode), None)
    seed = seed_at(bench.plant.period_ps)
    bench.check("reseeded", armed is not None and search is not None and search.cycle > armed
                and search.fall == seed,
                f"TDC armed at cycle {armed}, first search code "
                f"{search.fall if search else None} against the seed {seed}")
    await bench.relock(samples, "lock_time_3g2", "the standby exit", "lock_codes_3g2")
    bench.finish()


@cocotb.test()
async def phase_jump(dut):
    """A lasting step of the input period drops lock, and the logic relocks."""
    bench = Bench(dut, "phase_jump", budget=2 * LOCK_LIMIT + 32 + 24 + WINDOW)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(32)

    bench.set_period(bench.plant.period_ps + PERIOD_STEP_PS)
    dropped = await bench.run_until(lambda s: not s.lock, 24)
    bench.check("lock_lost", dropped is not None and bench.last.byp_req,
                f"lock dropped {dropped} logic cycles after a {PERIOD_STEP_PS} ps period step"
                if dropped else
                f"lock held 24 logic cycles after a {PERIOD_STEP_PS} ps period step")
    if dropped and await bench.until_lock("relock_time"):
        bench.check_codes("relock_codes", model_lock(bench))
        await bench.lock_window()
    bench.finish()


@cocotb.test()
async def input_loss(dut):
    """clk_logic stops for 50 ns with the input; the logic comes back in lock."""
    bench = Bench(dut, "input_loss", budget=2 * LOCK_LIMIT + 16 + 32, frequency_ghz=3.2)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(16)
    held = (bench.last.fall, bench.last.rise)

    # The race cut short by the gap sees q_rep rise with no input edge to
    # meet, so the first decision after the gap reads early.
    bench.gap_ps = INPUT_GAP_PS
    bench.forced = [1]
    samples = []
    for _ in range(LOCK_LIMIT):
        samples.append(await bench.step())
        if samples[-1].lock or samples[-1].out_of_range:
            break
    bench.check("no_out_of_range", not any(s.out_of_range for s in samples), describe(samples[-1]))
    bench.check("locked_after_gap", samples[-1].lock,
                f"locked {len(samples)} logic cycles after the gap" if samples[-1].lock else
                describe(samples[-1]))
    bench.check_codes("codes_after_gap", held, "held")
    await bench.lock_window(cycles=32)
    bench.finish()


@cocotb.test()
async def reset_mid_search(dut):
    """Reset during the duty search restarts from the TDC."""
    bench = Bench(dut, "reset_mid_search", budget=20 + 3 + 4 + LOCK_LIMIT + WINDOW)
    await bench.start()
    searching = await bench.run_until(lambda s: s.duty_mode, 20)
    bench.check("search_reached", searching is not None, describe(bench.last))
    await bench.run(3)

    sample = await bench.reset_between_edges()
    bench.check("asynchronous_reset", reset_state(sample), describe(sample))
    await bench.reset()
    samples = []
    for _ in range(LOCK_LIMIT):
        samples.append(await bench.step())
        if samples[-1].lock or samples[-1].out_of_range:
            break
    armed = next((s.cycle for s in samples if s.tdc_arm), None)
    search = next((s for s in samples if s.duty_mode), None)
    seed = seed_at(bench.plant.period_ps)
    bench.check("restart_from_tdc", armed is not None and search is not None
                and search.cycle > armed and search.fall == seed,
                f"TDC armed at cycle {armed}, first search code "
                f"{search.fall if search else None} against the seed {seed}")
    await bench.relock(samples, "lock_time", "the reset", "lock_codes")
    bench.finish()


REGISTERS = ("preset_enable", "standby_request", "preset_track", "preset_fall", "preset_rise",
             "start_step", "insertion", "preset_offset")
RESET_VALUES = {"preset_enable": 0, "standby_request": 0, "preset_track": 0, "preset_fall": 0,
                "preset_rise": 0, "start_step": PARAMETERS.start_step, "insertion": 0,
                "preset_offset": 0}


@cocotb.test()
async def registers(dut):
    """Every register written and read back, then each one shown to act."""
    bench = Bench(dut, "registers", budget=700)

    def values():
        return {name: int(getattr(dut.registers, name).value) for name in REGISTERS}

    def differences(expected):
        found = values()
        return ", ".join(f"{name} {found[name]} not {value}" for name, value in expected.items()
                         if found[name] != value)

    await bench.start(insertion=None)
    bench.check("reset_values", not differences(RESET_VALUES), differences(RESET_VALUES))

    # read back, each bit both ways
    rounds = (
        [(FALL_PRESET, 0x2A5, {"preset_fall": 0x2A5}), (RISE_PRESET, 0x15A, {"preset_rise": 0x15A}),
         (STEP, 0x3A5, {"start_step": 0xA5}), (INSERTION_ADDRESS, 0x35A, {"insertion": 0x35A}),
         (OFFSET, 0x3D5, {"preset_offset": 0x55}),
         (CONTROL, 0b101, {"preset_enable": 1, "standby_request": 0, "preset_track": 1})],
        [(FALL_PRESET, 0x15A, {"preset_fall": 0x15A}), (RISE_PRESET, 0x2A5, {"preset_rise": 0x2A5}),
         (STEP, 0x05A, {"start_step": 0x5A}), (INSERTION_ADDRESS, 0x0A5, {"insertion": 0x0A5}),
         (OFFSET, 0x02A, {"preset_offset": 0x2A}),
         (CONTROL, 0b010, {"preset_enable": 0, "standby_request": 1, "preset_track": 0})],
    )
    for number, writes in enumerate(rounds, 1):
        wrong = []
        for address, data, expected in writes:
            bench.write(address, data)
            await bench.run(2)
            if differences(expected):
                wrong.append(f"address {address}: {differences(expected)}")
        bench.check(f"read_back_{number}", not wrong, "; ".join(wrong))

    kept = values()
    for address in (6, 7):
        bench.write(address, 0x3FF)
    bench.write(FALL_PRESET, 0x3FF, write=0)
    await bench.run(4)
    bench.check("unused_addresses_and_idle_port", values() == kept, differences(kept))

    # presets and the first step act; the handshake answers late
    await bench.reset(insertion=None, ack_hold=10)
    bench.check("reset_values_again", not differences(RESET_VALUES), differences(RESET_VALUES))
    for address, data in ((FALL_PRESET, 230), (RISE_PRESET, 220), (STEP, 4),
                          (INSERTION_ADDRESS, INSERTION), (CONTROL, 0b001)):
        bench.write(address, data)
    waiting = await bench.run(10)
    bench.check("waits_for_byp_ack", not any(s.launch_en or s.duty_mode or s.tdc_mode
                                             for s in waiting), describe(waiting[-1]))
    await bench.run_until(lambda s: s.duty_mode, 8)
    first = bench.last
    settled = await bench.step()
    second = await bench.step()
    bench.check("presets_act", first.duty_mode and (first.fall, first.rise) == (230, 220),
                f"search started at fall {first.fall} rise {first.rise}, presets 230 220")
    bench.check("start_step_acts", first.fall is not None and second.fall is not None
                and settled.fall == first.fall and abs(second.fall - first.fall) == 4,
                f"search codes {first.fall}, {settled.fall} after the settle cycle, then "
                f"{second.fall}, start step 4")
    if await bench.until_lock("preset_search_lock_time"):
        bench.check_codes("preset_search_codes", model_lock(bench))

    # preset tracking with a negative offset, in bypass until the logic locks
    await bench.reset(insertion=None, ack_hold=8)
    fall, rise = model_lock(bench)
    for address, data in ((FALL_PRESET, fall), (RISE_PRESET, rise), (OFFSET, -3 & 0x7F),
                          (CONTROL, 0b101)):
        bench.write(address, data)
    await bench.run(8)
    started = await bench.run_until(lambda s: s.launch_en and not s.tdc_mode, 6)
    first = bench.last
    bench.check("preset_track_and_offset_act", started is not None and first.byp_req
                and not first.lock and (first.fall, first.rise) == (fall, rise - 3),
                f"{describe(first)}, presets {fall} {rise} offset -3")
    before = []
    for _ in range(RELOCK_LIMIT):
        before.append(await bench.step())
        if before[-1].lock:
            break
    bench.check("preset_track_lock", before[-1].lock and all(s.byp_req for s in before[:-1]),
                f"lock after {len(before)} logic cycles, bypass kept until lock"
                if before[-1].lock else f"no lock, {describe(before[-1])}")
    bench.check("no_search", not any(s.duty_mode or s.tdc_mode for s in before),
                f"search or TDC at {sum(s.duty_mode or s.tdc_mode for s in before)} cycles")
    await bench.lock_window(label="preset_", cycles=32)
    bench.check_codes("preset_tracked_codes", (fall, rise), "presets")

    # insertion acts on the seed
    await bench.reset(insertion=INSERTION - 16)
    await bench.run_until(lambda s: s.duty_mode, 16)
    seed = seed_at(bench.plant.period_ps, INSERTION - 16)
    bench.check("insertion_acts", bench.last.duty_mode and bench.last.fall == seed,
                f"seed {bench.last.fall} with insertion {INSERTION - 16}, expected {seed}")

    # standby request acts and its exit reruns the TDC
    bench.write(CONTROL, 0b010)
    entered = await bench.run_until(lambda s: s.byp_req and not s.launch_en, 12)
    bench.check("standby_request_acts", entered is not None, describe(bench.last))
    bench.write(CONTROL, 0)
    rerun = await bench.run_until(lambda s: s.tdc_mode, 6)
    bench.check("standby_exit_reruns_tdc", rerun is not None, describe(bench.last))
    bench.finish()


@cocotb.test()
async def first_period_bias(dut):
    """Every first period after a paused write runs 1.47 ps early, as at ss.
    The searches decide on settled periods, so lock lands within one code of
    the unbiased model."""
    bench = Bench(dut, "first_period_bias", budget=LOCK_LIMIT + WINDOW + 8, frequency_ghz=3.2)
    bench.plant.first_bias_ps = FIRST_PERIOD_BIAS_PS
    await bench.start()
    fall, rise, cycles = model.lock_codes(TABLES, bench.plant.period_ps, bench.plant.duty)
    loop = model.Loop(TABLES, bench.plant.period_ps, bench.plant.duty)
    while loop.logic.state != model.ACQUIRE and loop.cycle < LOCK_LIMIT:
        loop.step()
    ended = (loop.logic.fall_code, loop.logic.rise_code)

    # where the searches end, then where tracking locks
    # The output phase follows the sum of the codes, and a bias read by the
    # searches shows there first: at tt 1.47 ps is under 3 rise steps.
    reached = await bench.run_until(lambda s: s.state == "ACQUIRE" or s.out_of_range, LOCK_LIMIT)
    sample = bench.last
    bench.check("search_end_unbiased", reached is not None and abs(sample.fall - ended[0]) <= 1
                and abs(sample.fall + sample.rise - sum(ended)) <= 1,
                f"searches ended at fall {sample.fall} rise {sample.rise}, the unbiased "
                f"model's {ended[0]} {ended[1]}")
    if await bench.until_lock("lock_time", model_cycles=cycles, spent=reached or 0):
        sample = bench.last
        bench.check("lock_codes_unbiased",
                    abs(sample.fall - fall) <= 1 and abs(sample.rise - rise) <= 1,
                    f"fall {sample.fall} rise {sample.rise}, the unbiased model's {fall} {rise}")
        await bench.lock_window()
    bench.check("bias_applied", bench.biased > 0,
                f"{bench.biased} decisions read a first period after a paused write")
    bench.finish()


async def until_settled(bench, limit=LOCK_LIMIT):
    """Samples to the first lock or out-of-range, at most limit."""
    samples = []
    for _ in range(limit):
        samples.append(await bench.step())
        if samples[-1].lock or samples[-1].out_of_range:
            break
    return samples


@cocotb.test()
async def tracking_frequency_change(dut):
    """3.2 GHz moves to 1.6 GHz in tracking before lock: sixteen equal decisions
    rerun the TDC, and the logic locks at 1.6 GHz."""
    bench = Bench(dut, "tracking_frequency_change", budget=2 * LOCK_LIMIT + WINDOW + 8,
                  frequency_ghz=3.2)
    await bench.start()
    reached = await bench.run_until(lambda s: s.state == "ACQUIRE" or s.lock, LOCK_LIMIT)
    bench.check("tracking_reached", reached is not None and not bench.last.lock,
                describe(bench.last))
    bench.set_period(1000.0 / 1.6)
    samples = await until_settled(bench)
    armed = next((s.cycle for s in samples if s.tdc_arm), None)
    early = [s.cycle for s in samples if s.lock and (armed is None or s.cycle < armed)]
    walk = None if armed is None else armed - samples[0].cycle
    bench.check("reseeded", armed is not None and not early and walk <= PARAMETERS.reseed_limit + 8,
                f"TDC armed {walk} logic cycles after the change, lock before it at "
                f"{len(early)} cycles")
    locked = samples[-1].lock and not samples[-1].out_of_range
    bench.check("lock_time_1g6", locked,
                f"{model.INPUT_PER_LOGIC * len(samples)} input cycles from the change" if locked
                else f"no lock, {describe(samples[-1])}")
    if locked:
        bench.check_codes("lock_codes_1g6", model_lock(bench))
        await bench.lock_window()
    bench.finish()


def held_window_period(held_fall, period_ps):
    """A period near period_ps whose seed lies HELD_DISTANCES from held_fall."""
    for index in range(4000):
        for sign in (-1, 1):
            period = period_ps + sign * 0.05 * index
            if abs(seed_at(period) - held_fall) in HELD_DISTANCES:
                return period
    return None


@cocotb.test()
async def standby_held_window(dut):
    """A standby exit at another frequency whose seed lies inside the held-code
    window: tracking starts from the held codes, reseeds before lock and locks
    at the new frequency."""
    bench = Bench(dut, "standby_held_window",
                  budget=LOCK_LIMIT + 16 + 40 + 24 + LOCK_LIMIT + WINDOW, frequency_ghz=2.4)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(16)
    held = (bench.last.fall, bench.last.rise)
    period = held_window_period(held[0], bench.plant.period_ps)
    bench.check("period_found", period is not None,
                f"seed {seed_at(period) - held[0]} codes from the held fall code {held[0]} at "
                f"{period:.2f} ps" if period else
                f"no period within 200 ps puts the seed {list(HELD_DISTANCES)} codes from "
                f"{held[0]}")
    if period is None:
        bench.finish()
        return

    bench.write(CONTROL, 0b010)
    await bench.run_until(lambda s: not s.launch_en, 40)
    bench.set_period(period)
    await bench.run(16)
    bench.write(CONTROL, 0)
    await bench.step()
    samples = await until_settled(bench)
    tracking = [s for s in samples if s.state == "ACQUIRE"]
    arms = [s.cycle for s, before in zip(samples[1:], samples) if s.tdc_arm and not before.tdc_arm]
    bench.check("held_codes_kept", tracking and (tracking[0].fall, tracking[0].rise) == held,
                f"tracking from {(tracking[0].fall, tracking[0].rise) if tracking else None}, "
                f"held {held}, seed {seed_at(period)} at {1000.0 / period:.4f} GHz")
    bench.check("reseeded_before_lock", len(arms) >= 2 and any(s.duty_mode for s in samples)
                and not any(s.lock for s in samples if s.cycle < arms[-1]),
                f"{len(arms)} TDC runs, duty search at {sum(s.duty_mode for s in samples)} cycles")
    locked = samples[-1].lock and not samples[-1].out_of_range
    bench.check("lock_time", locked and len(samples) <= LOCK_LIMIT,
                f"{model.INPUT_PER_LOGIC * len(samples)} input cycles from the standby exit"
                if locked else f"no lock, {describe(samples[-1])}")
    if locked:
        bench.check_codes("lock_codes", model_lock(bench))
        await bench.lock_window()
    bench.finish()


@cocotb.test()
async def standby_held_window_end(dut):
    """A standby exit inside the held-code window whose lock lies below code 0:
    tracking from the held codes runs the rise code into code 0, which reruns
    the TDC, and the seed clamped at code 0 ends in out-of-range, never in a
    lock held at the end of the line."""
    bench = Bench(dut, "standby_held_window_end",
                  budget=LOCK_LIMIT + 16 + 40 + 24 + LOCK_LIMIT + 8,
                  frequency_ghz=1000.0 / NEAR_ZERO_PS)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(16)
    held = (bench.last.fall, bench.last.rise)
    distance = seed_at(BELOW_ZERO_PS) - held[0]
    bench.check("seed_in_window", abs(distance) <= PARAMETERS.hold_window
                and -PARAMETERS.hold_window <= seed_at(BELOW_ZERO_PS) < 0
                and model.balance_code(TABLES, BELOW_ZERO_PS, 0.5) is None,
                f"seed {seed_at(BELOW_ZERO_PS)} at {BELOW_ZERO_PS} ps, {distance} codes from the "
                f"held fall code {held[0]}")

    bench.write(CONTROL, 0b010)
    await bench.run_until(lambda s: not s.launch_en, 40)
    bench.set_period(BELOW_ZERO_PS)
    await bench.run(16)
    bench.write(CONTROL, 0)
    await bench.step()
    samples = await until_settled(bench)
    tracking = [s for s in samples if s.state == "ACQUIRE"]
    arms = [s.cycle for s, before in zip(samples[1:], samples) if s.tdc_arm and not before.tdc_arm]
    bench.check("held_codes_kept", tracking and (tracking[0].fall, tracking[0].rise) == held,
                f"tracking from {(tracking[0].fall, tracking[0].rise) if tracking else None}, "
                f"held {held}")
    bench.check("rise_end_reruns_tdc", tracking and min(s.rise for s in tracking) == 0
                and len(arms) >= 2 and arms[-1] > tracking[-1].cycle,
                f"lowest rise code in tracking {min((s.rise for s in tracking), default=None)}, "
                f"{len(arms)} TDC runs")
    last = samples[-1]
    bench.check("out_of_range", last.out_of_range and not any(s.lock for s in samples),
                describe(last))
    after = await bench.run(16)
    bench.check("bypass_kept", all(s.byp_req and s.out_of_range and not s.lock for s in after),
                describe(after[-1]))
    bench.finish()


async def request_standby(bench, state):
    """Run to a sample in state, then raise standby_request for the next edge."""
    reached = await bench.run_until(lambda s: s.state == state, LOCK_LIMIT)
    bench.dut.registers.standby_request.value = 1
    return reached


@cocotb.test()
async def standby_before_lock(dut):
    """Standby requested in each state before lock completes after byp_ack, and
    its exit locks; a request that drops during the wait returns to the state
    it left."""
    cases = len(STATES_BEFORE_LOCK) + 3
    bench = Bench(dut, "standby_before_lock", budget=cases * (2 * LOCK_LIMIT + STANDBY_LIMIT + 8))
    await bench.start()
    expected = model_lock(bench)
    for number, state in enumerate(STATES_BEFORE_LOCK):
        if number:
            await bench.reset()
        reached = await request_standby(bench, state)
        entry = []
        for _ in range(STANDBY_LIMIT):
            entry.append(await bench.step())
            if entry[-1].state == "STANDBY":
                break
        held = entry[-1]
        stopped = held.state == "STANDBY" and held.byp_req and not held.launch_en and not held.lock
        bench.check(f"standby_from_{state.lower()}", reached is not None and stopped,
                    f"{len(entry)} logic cycles from the request, {describe(held)}")
        bench.write(CONTROL, 0)
        samples = await until_settled(bench)
        locked = samples[-1].lock and not samples[-1].out_of_range
        near = locked and abs(samples[-1].fall - expected[0]) <= CODE_TOLERANCE \
            and abs(samples[-1].rise - expected[1]) <= CODE_TOLERANCE
        bench.check(f"lock_after_{state.lower()}", near,
                    f"{describe(samples[-1])}, the model's {expected[0]} {expected[1]}")

    # a request dropped before byp_ack answers
    for state, back in (("DUTY_SEARCH", "DUTY_SEARCH"), ("ACQUIRE", "ACQUIRE"),
                        ("TRACK", "ACQUIRE")):
        await bench.reset()
        await request_standby(bench, state)
        wait = await bench.step()
        bench.dut.registers.standby_request.value = 0
        returned = await bench.step()
        samples = await until_settled(bench)
        arms = sum(s.tdc_arm for s in [wait, returned] + samples)
        locked = samples[-1].lock and not samples[-1].out_of_range
        bench.check(f"return_to_{state.lower()}",
                    wait.state == "STANDBY_WAIT" and wait.launch_en and returned.state == back
                    and locked and arms == 0,
                    f"{wait.state} then {returned.state}, {arms} TDC cycles, "
                    f"{describe(samples[-1])}")
    bench.finish()


def two_edge_period():
    """A period whose TDC front lies on unit 23's forward node, unit 22 sampled too."""
    for index in range(1601):
        period = 312.5 + 0.2 * index
        ring, far, mid = model.tdc_samples(TABLES, period)
        if ring[24] and ring[23] and not ring[25] and not ring[0]:
            return period, ring, far, mid
    return None


@cocotb.test()
async def tdc_two_edges(dut):
    """Unit 22's tap and unit 23's forward node cross within 0.5 ps, so the front
    at unit 23 can come with unit 22 sampled empty. The encoder reads the
    one-sample gap as one edge, and the seed is the gapless one."""
    found = two_edge_period()
    period = found[0] if found else 400.0
    bench = Bench(dut, "tdc_two_edges", budget=LOCK_LIMIT + WINDOW + 8,
                  frequency_ghz=1000.0 / period)
    bench.check("period_found", found is not None,
                f"TDC front on unit 23 at {period:.1f} ps" if found else
                "no period puts the TDC front on unit 23")
    if found:
        _, ring, far, mid = found
        gapped = list(ring)
        gapped[23] = 0
        bench.tdc_period = bench.plant.period_ps
        bench.tdc_word = (ring_to_tq(gapped), far, mid)
        whole = model.tdc_encode(ring, far, mid, PARAMETERS.recirc_half_units)
        split = model.tdc_encode(gapped, far, mid, PARAMETERS.recirc_half_units)
        bench.check("model_reads_one_edge", whole[1] and split == whole,
                    f"gapless {whole}, gapped {split} (period_half, valid)")
    await bench.start()
    searching = await bench.run_until(lambda s: s.duty_mode or s.out_of_range, 24)
    seed = seed_at(bench.plant.period_ps)
    bench.check("seed_of_one_edge", searching is not None and bench.last.duty_mode
                and bench.last.fall == seed,
                f"first search code {bench.last.fall}, the gapless seed {seed}, "
                f"{describe(bench.last)}")
    if await bench.until_lock("lock_time"):
        bench.check_codes("lock_codes", model_lock(bench))
    bench.finish()


@cocotb.test()
async def seed_below_zero(dut):
    """A seed 5 codes below code 0 clamps at 0 and the duty search locks; one
    beyond the held-code window sets out-of-range."""
    bench = Bench(dut, "seed_below_zero", budget=2 * LOCK_LIMIT + 24, frequency_ghz=3.2)
    period = bench.plant.period_ps
    insertion = INSERTION + seed_at(period) + 5
    await bench.start(insertion=insertion)
    searching = await bench.run_until(lambda s: s.duty_mode or s.out_of_range, 24)
    bench.check("seed_clamped", searching is not None and bench.last.duty_mode
                and bench.last.fall == 0 and not bench.last.out_of_range, describe(bench.last))
    loop = model.Loop(TABLES, period, bench.plant.duty, insertion=insertion)
    model_cycles = loop.run_until_lock()
    expected = (loop.logic.fall_code, loop.logic.rise_code)
    cycles = await bench.until_lock("lock_time", model_cycles=model_cycles, spent=searching or 0)
    if cycles:
        bench.check("lock_cycle_of_the_model", (searching or 0) + cycles == model_cycles,
                    f"lock at logic cycle {(searching or 0) + cycles}, the model's {model_cycles}")
        bench.check_codes("lock_codes", expected)

    beyond = INSERTION + seed_at(period) + PARAMETERS.hold_window + 1
    await bench.reset(insertion=beyond)
    flagged = await bench.run_until(lambda s: s.out_of_range or s.duty_mode, 24)
    bench.check("out_of_range_beyond", flagged is not None and bench.last.out_of_range
                and not bench.last.duty_mode,
                f"seed {PARAMETERS.hold_window + 1} below code 0: {describe(bench.last)}")
    bench.finish()


@cocotb.test()
async def standby_after_switch(dut):
    """Standby requested one cycle after lock, with a port three times slower
    than the model's: the launches stop only once byp_ack has followed the
    request back to bypass, never on the acknowledge of the last switch."""
    bench = Bench(dut, "standby_after_switch", budget=LOCK_LIMIT + 2 * STANDBY_LIMIT + 8)
    bench.handshake = SLOW_HANDSHAKE
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    bench.dut.registers.standby_request.value = 1
    acknowledge = []
    samples = []
    for _ in range(2 * STANDBY_LIMIT):
        acknowledge.append(int(bench.dut.byp_ack.value))
        samples.append(await bench.step())
        if not samples[-1].launch_en:
            break
    stopped = not samples[-1].launch_en
    left = 0 in acknowledge
    bench.check("port_left_bypass", left, f"byp_ack {acknowledge} after the lock")
    returned = left and acknowledge[-1] == 1 and acknowledge.index(0) < len(acknowledge) - 1
    bench.check("launches_stop_in_bypass", stopped and returned,
                f"launches stopped {len(samples)} logic cycles after the request, byp_ack "
                f"{acknowledge}" if stopped else f"launches run on, {describe(samples[-1])}")
    bench.finish()


@cocotb.test()
async def rerun_after_loss(dut):
    """Lock at 3.2 GHz and 20 % duty, then a step to 3.1 GHz drops lock. The
    TDC's rerun must close its ring on an empty line, so that its seed lies
    near the held fall code and the duty search restarts from it."""
    bench = Bench(dut, "rerun_after_loss", budget=3 * LOCK_LIMIT + 16 + 24 + WINDOW,
                  frequency_ghz=3.2, duty=0.2)
    await bench.start()
    if not await bench.until_lock("lock_time"):
        bench.finish()
        return
    await bench.run(16)
    held = bench.last.fall

    bench.set_period(1000.0 / 3.1)
    dropped = await bench.run_until(lambda s: not s.lock, 24)
    bench.check("lock_lost", dropped is not None and bench.last.byp_req,
                f"lock dropped {dropped} logic cycles after the step to 3.1 GHz" if dropped
                else "lock held 24 logic cycles after the step to 3.1 GHz")
    samples = await until_settled(bench)
    armed = next((s.cycle for s in samples if s.tdc_arm), None)
    search = next((s for s in samples if s.duty_mode), None)
    bench.check("ring_closed_empty", armed is not None and bench.rings_on_pass == 0,
                f"the ring closed on a pass {bench.rings_on_pass} times, read "
                f"{PASS_LEFT_HALF_UNITS} half units long" if bench.rings_on_pass else
                f"TDC armed at cycle {armed}")
    bench.check("held_codes_kept", search is not None and search.fall == held,
                f"duty search from fall code {search.fall if search else None}, held {held}")
    await bench.relock(samples, "relock_time", "the loss of lock", "relock_codes")
    bench.finish()
