# ============================================================================
# model.py                    phase-domain model of the corrector loop
# ============================================================================
"""Phase-domain model of the corrector, one step a logic cycle.

The logic below is a port of rtl/, cycle for cycle, and the analog side is
the block tables: two pass delays, the detector's offset and the
TDC's samples. The RTL also registers the tracker's window sum plus error
and the scaled seed, which are sums and products of registers held here,
for timing. Every run is bounded by a count of logic cycles.
"""
import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

from galdutylock import chain

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


class ModelError(Exception):
    pass


# ============================================================================
# RTL parameters
# ============================================================================

def rtl_text(module):
    path = RTL / f"{module}.sv"
    if not path.is_file():
        raise ModelError(f"{path} is missing, the model reads its parameters from the RTL")
    return path.read_text()


def rtl_parameter(name, module, parent="dcc_logic"):
    """Value of a parameter, a literal override in parent first, then module's own."""
    override = re.search(rf"\.{name}\s*\(\s*(\d+)\s*\)", rtl_text(parent))
    if override:
        return int(override.group(1))
    for source in (parent, module):
        declared = re.search(rf"(?:local)?param(?:eter)?\s+int\s+{name}\s*=\s*(\d+)\s*[,;)\n]",
                             rtl_text(source))
        if declared:
            return int(declared.group(1))
    raise ModelError(f"parameter {name} not found in {module}.sv or {parent}.sv")


def rtl_reset_value(name, module):
    """Literal that a register takes at reset, as in `name <= 8'd8;`."""
    found = re.search(rf"\b{name}\s*<=\s*\d+'d(\d+)\s*;", rtl_text(module))
    if not found:
        raise ModelError(f"reset value of {name} not found in {module}.sv")
    return int(found.group(1))


def rtl_states():
    """State names of dcc_sequencer in enum order."""
    found = re.search(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{([^}]*)\}\s*state_t\s*;",
                      rtl_text("dcc_sequencer"))
    if not found:
        raise ModelError("state enum not found in dcc_sequencer.sv")
    return tuple(name.strip() for name in found.group(1).split(",") if name.strip())


@dataclass(frozen=True)
class Parameters:
    code_max:          int
    reversals:         int
    equal_limit:       int
    seed_scale:        int
    recirc_half_units: int
    hold_window:       int
    drain_cycles:      int
    clear_cycles:      int
    arm_cycles:        int
    acknowledge_wait:  int
    lock_reversals:    int
    lock_spread:       int
    reseed_limit:      int
    average_decisions: int
    error_bits:        int
    start_step:        int

    @classmethod
    def from_rtl(cls):
        return cls(
            code_max=rtl_parameter("CODE_MAX", "dcc_sequencer"),
            reversals=rtl_parameter("REVERSALS", "dcc_search", parent="dcc_sequencer"),
            equal_limit=rtl_parameter("EQUAL_LIMIT", "dcc_lock_detect", parent="dcc_sequencer"),
            seed_scale=rtl_parameter("SEED_SCALE", "dcc_sequencer"),
            recirc_half_units=rtl_parameter("RECIRC_HALF_UNITS", "dcc_tdc_encode"),
            hold_window=rtl_parameter("HOLD_WINDOW", "dcc_sequencer"),
            drain_cycles=rtl_parameter("DRAIN_CYCLES", "dcc_sequencer"),
            clear_cycles=rtl_parameter("CLEAR_CYCLES", "dcc_sequencer"),
            arm_cycles=rtl_parameter("ARM_CYCLES", "dcc_sequencer"),
            acknowledge_wait=rtl_parameter("ACKNOWLEDGE_WAIT", "dcc_sequencer"),
            lock_reversals=rtl_parameter("LOCK_REVERSALS", "dcc_sequencer"),
            lock_spread=rtl_parameter("LOCK_SPREAD", "dcc_sequencer"),
            reseed_limit=rtl_parameter("RESEED_LIMIT", "dcc_lock_detect", parent="dcc_sequencer"),
            average_decisions=rtl_parameter("AVERAGE_DECISIONS", "dcc_sequencer"),
            error_bits=rtl_parameter("ERROR_BITS", "dcc_track", parent="dcc_track"),
            start_step=rtl_reset_value("start_step", "dcc_registers"),
        )

    def seed_scaled(self, period_half):
        """Fall code of a TDC reading before the insertion, rounded half up."""
        return (period_half * self.seed_scale + 16) >> 5


def wrap(value, bits):
    """Two's complement value of the low `bits` bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


# ============================================================================
# TDC encoder, port of dcc_tdc_encode
# ============================================================================

def tdc_encode(ring, pass_far, pass_mid, recirc_half_units):
    """Period in half units and its valid flag from samples in ring order.

    ring[0] is the line input, ring[1] to ring[24] the forward nodes of units
    0 to 23 and ring[25] the far end, as the RTL reorders tq.
    """
    lap_half_units = 48 + recirc_half_units
    far_lead_half = (97 + recirc_half_units) // 2

    # leading edge, a sample present whose two successors are empty
    marks = [ring[j] and not ring[(j + 1) % 26] and not ring[(j + 2) % 26] for j in range(26)]
    leading = 0
    lead_count = 0
    for j in range(26):
        if marks[j]:
            leading = j
            lead_count += 1

    # edge position in half units from the line input
    position = far_lead_half if leading == 25 else 2 * leading + 1

    # counter choice
    use_far = 7 <= leading <= 21
    difference = (pass_mid - pass_far) & 3
    if use_far:
        passes = pass_far
    elif leading >= 22:
        passes = (pass_mid - 1) & 3
    else:
        passes = pass_mid

    # counts checked only where neither can be settling
    consistent = True
    if 5 <= leading <= 12 and difference != 0:
        consistent = False
    if 22 <= leading <= 24 and difference != 1:
        consistent = False

    valid = lead_count == 1 and consistent
    period_half = (passes * lap_half_units + position) & 0x1FF
    return period_half, valid


# ============================================================================
# Search, port of dcc_search
# ============================================================================

class Search:
    def __init__(self, parameters):
        self.p = parameters
        self.code = 0
        self.step = 1
        self.direction = 0
        self.moved = 0
        self.reversals = 0
        self.done = 0
        self.out_of_range = 0

    def evaluate(self, load, run, start_code, start_step, pd_early):
        code_max = self.p.code_max
        code_next = self.code
        step_next = self.step
        direction_next = self.direction
        moved_next = self.moved
        reversals_next = self.reversals
        done_next = self.done
        out_of_range_next = self.out_of_range
        reversal = self.moved and pd_early != self.direction

        if load:
            # the decision read at the load edge is stale
            code_next = min(start_code, code_max)
            step_next = 1 if start_step == 0 else start_step
            moved_next = 0
            reversals_next = 0
            done_next = 0
            out_of_range_next = 0
        elif run and not self.done and not self.out_of_range:
            # halve on reversal
            if reversal:
                if self.step == 1:
                    reversals_next = (self.reversals + 1) & 7
                else:
                    step_next = self.step >> 1

            if reversals_next == (self.p.reversals & 7):
                done_next = 1
            elif pd_early:
                if self.code == code_max:
                    out_of_range_next = 1
                else:
                    code_next = min(self.code + step_next, code_max)
            else:
                if self.code == 0:
                    out_of_range_next = 1
                else:
                    code_next = max(self.code - step_next, 0)

            direction_next = pd_early
            moved_next = 1

        self.pending = (code_next, step_next, direction_next, moved_next, reversals_next,
                        done_next, out_of_range_next)
        return code_next

    def commit(self):
        (self.code, self.step, self.direction, self.moved, self.reversals, self.done,
         self.out_of_range) = self.pending


# ============================================================================
# Tracking, port of dcc_track
# ============================================================================

class Track:
    def __init__(self, parameters):
        self.p = parameters
        self.window_bits = (parameters.average_decisions - 1).bit_length()
        self.fall = 0
        self.rise = 0
        self.fall_reference = 0
        self.rise_reference = 0
        self.error = 0
        self.window_sum = 0
        self.decisions = 0
        self.decided = 0
        self.last_early = 0
        self.reversed = 0
        self.averaging = 0

    def evaluate(self, load, run, pd_early, fall_start, rise_start, rise_offset):
        p = self.p
        code_max = p.code_max
        error_bits = p.error_bits
        sum_bits = error_bits + self.window_bits
        window_mask = (1 << self.window_bits) - 1

        # preset start
        rise_clamped = min(max(rise_start + rise_offset, 0), code_max)
        error_loaded = wrap(fall_start * (rise_clamped - rise_start), error_bits)

        # dead band, the larger reference times the window
        dead_band = max(self.fall_reference, self.rise_reference) << self.window_bits

        fall_next = self.fall
        rise_next = self.rise
        error_next = self.error
        error_stepped = self.error
        window_sum_next = self.window_sum
        window_total = self.window_sum
        decisions_next = self.decisions
        averaging_next = self.averaging
        reversed_next = self.reversed

        if load:
            fall_next = fall_start
            rise_next = rise_clamped
            error_next = error_loaded
            window_sum_next = 0
            decisions_next = 0
            averaging_next = 0
            reversed_next = 0
        elif run:
            # rise, one step a decision
            if pd_early and self.rise < code_max:
                rise_next = self.rise + 1
                error_stepped = wrap(self.error + self.fall_reference, error_bits)
            elif not pd_early and self.rise > 0:
                rise_next = self.rise - 1
                error_stepped = wrap(self.error - self.fall_reference, error_bits)
            error_next = error_stepped
            if self.decided and pd_early != self.last_early:
                reversed_next = 1
                if self.reversed:
                    averaging_next = 1

            # window sum of the error after this decision
            if averaging_next:
                window_total = wrap(self.window_sum + error_stepped, sum_bits)
                window_sum_next = window_total
                decisions_next = (self.decisions + 1) & window_mask

            # fall, one step a window at most
            if averaging_next and self.decisions == ((p.average_decisions - 1) & window_mask):
                window_sum_next = 0
                if self.rise_reference != 0:
                    if window_total >= dead_band and self.fall < code_max:
                        fall_next = self.fall + 1
                        error_next = wrap(error_stepped - self.rise_reference, error_bits)
                    elif window_total <= -dead_band and self.fall > 0:
                        fall_next = self.fall - 1
                        error_next = wrap(error_stepped + self.rise_reference, error_bits)

        self.pending = (load, run, pd_early, fall_start, rise_start, fall_next, rise_next,
                        error_next, window_sum_next, decisions_next, averaging_next, reversed_next)
        return fall_next, rise_next

    def commit(self):
        (load, run, pd_early, fall_start, rise_start, self.fall, self.rise, self.error,
         self.window_sum, self.decisions, self.averaging, self.reversed) = self.pending
        if load:
            self.decided = 0
        elif run:
            self.decided = 1
            self.last_early = pd_early
        if load:
            self.fall_reference = fall_start
            self.rise_reference = rise_start


# ============================================================================
# Lock detection, port of dcc_lock_detect
# ============================================================================

class LockDetect:
    def __init__(self, parameters):
        self.p = parameters
        self.lock = 0
        self.equal_count = 0
        self.last_decision = 0

    def evaluate(self, decide, pd_early):
        if not decide:
            equal_count_next = 0
        elif self.equal_count != 0 and pd_early == self.last_decision:
            equal_count_next = self.equal_count if self.equal_count == 31 else self.equal_count + 1
        else:
            equal_count_next = 1
        self.equal_count_next = equal_count_next
        self.pd_early = pd_early

        # loss in lock only, the reseed count before lock only
        loss = int(bool(decide and self.lock and equal_count_next >= self.p.equal_limit))
        reseed = int(bool(decide and not self.lock and equal_count_next >= self.p.reseed_limit))
        reversal = int(bool(decide and self.equal_count != 0 and pd_early != self.last_decision))
        return loss, reseed, reversal

    def commit(self, acquire, release_lock, loss):
        self.equal_count = self.equal_count_next
        self.last_decision = self.pd_early
        if release_lock or loss:
            self.lock = 0
        elif acquire:
            self.lock = 1


# ============================================================================
# Code register, port of dcc_code_register
# ============================================================================

class CodeRegister:
    """Line bits of one code, held as the code that they time as.

    While launches run, a unit crossing takes two edges through the state
    with every weight on the shared chain and the idle turn unmoved, which
    times as the boundary code (line_code at the boundary, crossing set). So
    an up crossing reaches the new delay on its first edge, and a down
    crossing keeps the old boundary delay for one cycle. A write with
    pausing set, as every search write is, loads the code at once.
    """

    def __init__(self, parameters):
        self.p = parameters
        self.code_last = 0
        self.line_code = 0
        self.crossing = 0
        self.turns_off = 0

    def clock(self, code_next, turns_off_next, pausing):
        target = min(code_next, self.p.code_max)
        line_code = self.line_code
        crossing = 0
        fine = self.line_code % chain.CODES_PER_UNIT

        # paused writes, jumps and turn switching load at once
        if pausing or turns_off_next or self.turns_off or abs(target - self.code_last) > 1:
            line_code = target
        elif self.crossing:
            if target < self.line_code:
                line_code = self.line_code - 1
        elif target > self.line_code:
            line_code = self.line_code + 1
            crossing = int(fine == chain.CODES_PER_UNIT - 1)
        elif target < self.line_code:
            if fine == 0:
                crossing = 1
            else:
                line_code = self.line_code - 1

        self.code_last = target
        self.line_code = line_code
        self.crossing = crossing
        self.turns_off = int(bool(turns_off_next))


# ============================================================================
# Sequencer, port of dcc_sequencer
# ============================================================================

# state numbers as the RTL's enum gives them
STATE_NAMES = rtl_states()
try:
    WAIT_BYPASS, TDC_CLEAR, TDC_ARM, TDC_EVALUATE, DUTY_SEARCH, PHASE_SEARCH, ACQUIRE, TRACK, \
        STANDBY_WAIT, STANDBY, FAULT = (STATE_NAMES.index(name) for name in (
            "WAIT_BYPASS", "TDC_CLEAR", "TDC_ARM", "TDC_EVALUATE", "DUTY_SEARCH", "PHASE_SEARCH",
            "ACQUIRE", "TRACK", "STANDBY_WAIT", "STANDBY", "FAULT"))
except ValueError as missing:
    raise ModelError(f"dcc_sequencer.sv state enum changed: {missing}") from None
HOLD, LOAD, SEARCH, TRACKING = range(4)


@dataclass
class Registers:
    preset_enable:   int = 0
    standby_request: int = 0
    preset_track:    int = 0
    preset_fall:     int = 0
    preset_rise:     int = 0
    preset_offset:   int = 0
    start_step:      int = 8
    insertion:       int = 0


class Logic:
    """dcc_logic in the clk_logic domain, one call of clock() per rising edge."""

    def __init__(self, parameters=None, registers=None):
        self.p = parameters or Parameters.from_rtl()
        self.registers = registers or Registers(start_step=self.p.start_step)
        self.search = Search(self.p)
        self.track = Track(self.p)
        self.lock_detect = LockDetect(self.p)
        self.fall_register = CodeRegister(self.p)
        self.rise_register = CodeRegister(self.p)
        self.state = WAIT_BYPASS
        self.resume = WAIT_BYPASS
        self.timer = 0
        self.recheck = 0
        self.held_rise = 0
        self.held_locked = 0
        self.reversals = 0
        self.launch_level = 0
        self.settle = 0
        self.drain = self.p.drain_cycles - 1
        self.pausing = 0
        self.paused_write = 0          # the last edge wrote with launches paused
        self.fall_code = 0
        self.rise_code = 0
        self.duty_mode = 0
        self.tdc_mode = 0
        self.tdc_arm = 0
        self.byp_req = 1
        self.out_of_range = 0
        self.ack_sync = [0, 0]
        self.period_captured = 0
        self.period_captured_valid = 0

    @property
    def lock(self):
        return self.lock_detect.lock

    @property
    def port_corrected(self):
        """1 while the logic asks for the corrected clock (byp_req low).

        The port follows a handshake later, and the logic reads its answer
        on byp_ack.
        """
        return int(not self.byp_req)

    @property
    def fall_line(self):
        """Fall code that the line's bits time as."""
        return self.fall_register.line_code

    @property
    def rise_line(self):
        """Rise code that the line's bits time as."""
        return self.rise_register.line_code

    def seed(self):
        """Seed code, clamped at 0 down to HOLD_WINDOW below, its range and its match."""
        p = self.p
        seed_wide = p.seed_scaled(self.period_captured) - self.registers.insertion
        in_range = bool(self.period_captured_valid) and -p.hold_window <= seed_wide <= p.code_max
        distance = seed_wide - self.fall_code
        matches = -p.hold_window <= distance <= p.hold_window
        return max(seed_wide, 0) & 0x3FF, in_range, matches

    def clock(self, pd_early, byp_ack, period_half, period_valid):
        p = self.p
        r = self.registers
        ack = self.ack_sync[1]
        seed, seed_in_range, seed_matches = self.seed()
        pd_early = int(bool(pd_early))
        state = self.state

        # lock detection
        lock_loss, lock_reseed, lock_reversal = self.lock_detect.evaluate(
            state in (ACQUIRE, TRACK), pd_early)
        spread = self.rise_code - self.fall_code
        codes_close = -p.lock_spread <= spread <= p.lock_spread
        rise_at_end = (self.rise_code == 0 and not pd_early) or \
            (self.rise_code == p.code_max and pd_early)

        # the ring closes on an empty line, drain_cycles after the launches stop
        drained = not self.launch_level and self.drain == ((p.drain_cycles - 1) & 3)

        # next state
        state_next = state
        resume_next = self.resume
        timer_next = self.timer
        recheck_next = self.recheck
        held_rise_next = self.held_rise
        held_locked_next = self.held_locked
        reversals_next = self.reversals
        launch_level_next = self.launch_level
        settle_next = self.settle
        out_of_range_next = self.out_of_range
        fall_source = HOLD
        rise_source = HOLD
        fall_load = self.fall_code
        rise_load = self.rise_code
        search_load = 0
        search_run = 0
        search_start = self.fall_code
        track_load = 0
        track_run = 0
        track_fall_start = self.fall_code
        track_rise_start = self.rise_code
        track_offset = 0
        lock_acquire = 0
        lock_release = 0

        if state == WAIT_BYPASS:
            if ack:
                if r.preset_enable and r.preset_track and not self.recheck:
                    # tracking from reference codes, rise offset by preset_offset
                    track_load = 1
                    track_fall_start = r.preset_fall
                    track_rise_start = r.preset_rise
                    track_offset = r.preset_offset
                    fall_source = TRACKING
                    rise_source = TRACKING
                    reversals_next = 0
                    launch_level_next = 1
                    state_next = ACQUIRE
                elif r.preset_enable and not self.recheck:
                    fall_source = LOAD
                    rise_source = LOAD
                    fall_load = r.preset_fall
                    rise_load = r.preset_rise
                    held_rise_next = 1
                    search_load = 1
                    search_start = r.preset_fall
                    launch_level_next = 1
                    settle_next = 1
                    state_next = DUTY_SEARCH
                else:
                    launch_level_next = 0
                    timer_next = 0
                    state_next = TDC_CLEAR

        elif state == TDC_CLEAR:
            if self.tdc_mode:
                timer_next = (self.timer + 1) & 7
                if self.timer == ((p.clear_cycles - 1) & 7):
                    timer_next = 0
                    state_next = TDC_ARM

        elif state == TDC_ARM:
            timer_next = (self.timer + 1) & 7
            if self.timer == ((p.arm_cycles - 1) & 7):
                state_next = TDC_EVALUATE

        elif state == TDC_EVALUATE:
            if not seed_in_range:
                out_of_range_next = 1
                state_next = FAULT
            else:
                # held codes kept within HOLD_WINDOW of the new seed
                launch_level_next = 1
                if self.recheck and seed_matches and self.held_locked:
                    track_load = 1
                    fall_source = TRACKING
                    rise_source = TRACKING
                    reversals_next = 0
                    state_next = ACQUIRE
                else:
                    if self.recheck and seed_matches:
                        held_rise_next = 1
                        search_start = self.fall_code
                    else:
                        fall_source = LOAD
                        rise_source = LOAD
                        fall_load = seed
                        rise_load = seed
                        held_rise_next = 0
                        search_start = seed
                    search_load = 1
                    held_locked_next = 0
                    settle_next = 1
                    state_next = DUTY_SEARCH

        # searches decide every second cycle, on settled periods
        elif state == DUTY_SEARCH:
            if self.settle:
                settle_next = 0
            else:
                settle_next = 1
                if self.search.out_of_range:
                    out_of_range_next = 1
                    launch_level_next = 0
                    state_next = FAULT
                elif self.search.done:
                    search_load = 1
                    search_start = self.rise_code if self.held_rise else self.fall_code
                    rise_source = LOAD
                    rise_load = search_start
                    state_next = PHASE_SEARCH
                else:
                    search_run = 1
                    fall_source = SEARCH

        elif state == PHASE_SEARCH:
            if self.settle:
                settle_next = 0
            else:
                settle_next = 1
                if self.search.out_of_range:
                    out_of_range_next = 1
                    launch_level_next = 0
                    state_next = FAULT
                elif self.search.done:
                    track_load = 1
                    reversals_next = 0
                    state_next = ACQUIRE
                else:
                    search_run = 1
                    rise_source = SEARCH

        # tracking before lock, the port in bypass
        elif state == ACQUIRE:
            if lock_reseed or rise_at_end:
                recheck_next = 0
                held_locked_next = 0
                launch_level_next = 0
                timer_next = 0
                state_next = TDC_CLEAR
            else:
                track_run = 1
                fall_source = TRACKING
                rise_source = TRACKING
                if lock_reversal and self.reversals != (p.lock_reversals & 7):
                    reversals_next = (self.reversals + 1) & 7
                if reversals_next == (p.lock_reversals & 7) and codes_close:
                    lock_acquire = 1
                    held_locked_next = 1
                    state_next = TRACK

        elif state == TRACK:
            if lock_loss:
                # launches run on until the port is back on bypass
                lock_release = 1
                recheck_next = 1
                held_locked_next = 0
                state_next = WAIT_BYPASS
            else:
                track_run = 1
                fall_source = TRACKING
                rise_source = TRACKING

        elif state == STANDBY_WAIT:
            if not r.standby_request:
                state_next = self.resume
                settle_next = 1
                timer_next = 0
            elif self.timer != (p.acknowledge_wait & 7):
                timer_next = (self.timer + 1) & 7
            elif ack:
                launch_level_next = 0
                state_next = STANDBY

        elif state == STANDBY:
            if not r.standby_request:
                recheck_next = 1
                out_of_range_next = 0
                timer_next = 0
                state_next = TDC_CLEAR

        elif state == FAULT:
            launch_level_next = 0

        else:
            state_next = WAIT_BYPASS

        # standby entry from any state, bypass first
        if r.standby_request and state not in (STANDBY_WAIT, STANDBY):
            state_next = STANDBY_WAIT
            lock_release = 1
            search_load = 0
            search_run = 0
            track_load = 0
            track_run = 0
            lock_acquire = 0
            fall_source = HOLD
            rise_source = HOLD
            recheck_next = self.recheck
            launch_level_next = self.launch_level
            held_locked_next = self.held_locked
            reversals_next = self.reversals
            out_of_range_next = self.out_of_range
            settle_next = self.settle
            timer_next = 0
            if state in (TDC_ARM, TDC_EVALUATE):
                resume_next = TDC_CLEAR
            elif state == TRACK:
                resume_next = ACQUIRE
                reversals_next = 0
            else:
                resume_next = state
        clear_ack = (state_next == STANDBY_WAIT and (
            state != STANDBY_WAIT or self.timer != (p.acknowledge_wait & 7))) or \
            (state == TRACK and state_next != TRACK)

        # search and tracking
        search_next = self.search.evaluate(search_load, search_run, search_start, r.start_step,
                                           pd_early)
        track_fall_next, track_rise_next = self.track.evaluate(
            track_load, track_run, pd_early, track_fall_start, track_rise_start, track_offset)

        # code selection
        fall_next = {LOAD: fall_load, SEARCH: search_next, TRACKING: track_fall_next}.get(
            fall_source, self.fall_code)
        rise_next = {LOAD: rise_load, SEARCH: search_next, TRACKING: track_rise_next}.get(
            rise_source, self.rise_code)
        turns_off_next = (state_next == TDC_CLEAR and drained) or \
            state_next in (TDC_ARM, TDC_EVALUATE)

        # launches pause ahead of every search write, none ahead of a phase
        # search's exit to tracking
        pausing_next = int((state_next == DUTY_SEARCH or (
            state_next == PHASE_SEARCH and not self.search.done)) and not settle_next)

        # registers
        capture = state == TDC_ARM and state_next != TDC_ARM
        self.search.commit()
        self.track.commit()
        self.lock_detect.commit(lock_acquire, lock_release, lock_loss)
        self.fall_register.clock(fall_next, turns_off_next, self.pausing)
        self.rise_register.clock(rise_next, turns_off_next, self.pausing)
        self.paused_write = self.pausing
        self.state = state_next
        self.resume = resume_next
        self.timer = timer_next
        self.recheck = recheck_next
        self.held_rise = held_rise_next
        self.held_locked = held_locked_next
        self.reversals = reversals_next
        self.drain = 0 if self.launch_level else self.drain if drained else (self.drain + 1) & 3
        self.launch_level = launch_level_next
        self.settle = settle_next
        self.pausing = pausing_next
        self.fall_code = fall_next
        self.rise_code = rise_next
        self.duty_mode = int(state_next == DUTY_SEARCH)
        self.tdc_mode = int(turns_off_next)
        self.tdc_arm = int(state_next == TDC_ARM)
        self.byp_req = int(state_next != TRACK)
        self.out_of_range = out_of_range_next
        self.ack_sync = [0, 0] if clear_ack else [int(bool(byp_ack)), self.ack_sync[0]]
        if capture:
            self.period_captured = period_half
            self.period_captured_valid = int(bool(period_valid))


# ============================================================================
# Table checks
# ============================================================================

def check_tables(tables, parameters=None):
    """Raise on a table the model cannot run on, rather than model a guess."""
    p = parameters or Parameters.from_rtl()

    def finite(name, values):
        values = list(values)
        if not values or not all(isinstance(value, numbers.Real) and math.isfinite(value)
                                 for value in values):
            raise ModelError(f"{name} holds a missing or non-finite value")
        return values

    codes = finite("codes", tables.codes)
    if codes[0] != 0 or codes[-1] != p.code_max or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ModelError(f"codes must rise from 0 to {p.code_max}")
    if not set(range(0, p.code_max + 1, chain.CODES_PER_UNIT)) <= set(codes):
        raise ModelError("codes must hold every unit boundary")
    for name in ("launch_ps", "relaunch_ps"):
        rows = getattr(tables, name)
        if set(rows) != {"20", "80"}:
            raise ModelError(f"{name} needs the keys 20 and 80, has {sorted(rows)}")
        for duty, row in rows.items():
            row = finite(f"{name}[{duty}]", row)
            if len(row) != len(codes) or min(row) <= 0:
                raise ModelError(f"{name}[{duty}] needs {len(codes)} positive delays")
    # An even unit's tap and the next forward node hang on one node, so those
    # neighbours may swap; every second point must still come later.
    forward = finite("forward_ps", tables.forward_ps)
    if len(forward) != 26 or any(b <= a for a, b in zip(forward, forward[2:])):
        raise ModelError("forward_ps needs 26 times rising along the ring")
    lap, width, strobe = finite("lap, pulse width and strobe",
                                (tables.lap_ps, tables.pulse_width_ps, tables.strobe_ps))
    if lap <= forward[-1] - forward[0] or not 0 < width < lap:
        raise ModelError(f"lap {lap} ps and pulse width {width} ps do not fit the forward times")
    measured = [value for value in (tables.detector_offset_20_ps, tables.detector_offset_80_ps)
                if value is not None]
    if getattr(tables, "lock_duty", None) is not None:
        measured.append(tables.detector_offset_ps)
    if not measured:
        raise ModelError("the tables hold no measured detector offset")
    offsets = finite("detector offsets", measured + [tables.detector_offset_worst_ps])
    if max(abs(offset) for offset in offsets[:-1]) > abs(offsets[-1]) + 1e-9:
        raise ModelError("a detector offset exceeds its own worst case")


# ============================================================================
# TDC samples from the line table
# ============================================================================
# Counter clocking points, ring order. The mid-line counter is clocked from
# unit 12's forward node through one tap inverter, whose delay is left out;
# the encoder reads that counter only while the edge is over a quarter line
# away from it.
FAR_POINT = 25
MID_POINT = 13


def tdc_samples(tables, period_ps):
    """Ring samples and pass counts that the strobe of the next input edge takes."""
    forward = list(tables.forward_ps)
    lap = tables.lap_ps
    width = tables.pulse_width_ps
    if len(forward) != 26 or lap <= 0 or width <= 0:
        raise ModelError("line table needs 26 forward times, a positive lap and pulse width")
    strobe = period_ps + tables.strobe_ps

    ring = []
    for point in forward:
        laps = math.floor((strobe - point) / lap)
        ring.append(laps >= 0 and strobe - (point + laps * lap) < width)

    def count(point):
        return 0 if strobe < point else (math.floor((strobe - point) / lap) + 1) & 3

    return ring, count(forward[FAR_POINT]), count(forward[MID_POINT])


def tdc_half_unit_ps(tables, parameters=None):
    """Half unit of the encoder, the lap over the half units it counts a lap.

    The forward nodes come in pairs 1 ps apart, 15 ps from the next pair at
    tt, so a span of forward times does not give the scale the encoder's lap
    arithmetic holds.
    """
    p = parameters or Parameters.from_rtl()
    return tables.lap_ps / (48 + p.recirc_half_units)


# ============================================================================
# Frequency range and TDC error
# ============================================================================
RANGE_GHZ = (1.6, 3.2)
TDC_SWEEP_POINTS = 1601


def period_from_ghz(frequency_ghz):
    return 1000.0 / frequency_ghz


def tdc_errors(tables, parameters=None):
    """Decode error in half units over the range, constant offset removed.

    Returns the errors of the valid decodes and the frequencies in GHz whose
    decode is invalid. The reference is the time from the pulse's entry into
    the line to the strobe, and the constant part (strobe path less launch
    path) is the midrange of the raw error, which the insertion register
    takes up.
    """
    p = parameters or Parameters.from_rtl()
    half = tdc_half_unit_ps(tables, p)
    raw = []
    invalid = []
    for index in range(TDC_SWEEP_POINTS):
        frequency = RANGE_GHZ[0] + (RANGE_GHZ[1] - RANGE_GHZ[0]) * index / (TDC_SWEEP_POINTS - 1)
        period = period_from_ghz(frequency)
        ring, far, mid = tdc_samples(tables, period)
        value, valid = tdc_encode(ring, far, mid, p.recirc_half_units)
        if not valid:
            invalid.append(frequency)
            continue
        elapsed = period + tables.strobe_ps - tables.forward_ps[0]
        raw.append(value - elapsed / half)
    if not raw:
        raise ModelError("the TDC decodes no period of the range")
    offset = (max(raw) + min(raw)) / 2
    return [error - offset for error in raw], invalid


def tdc_worst_error(tables, parameters=None):
    """Worst decode error over the range in half units, offset removed."""
    errors, _ = tdc_errors(tables, parameters)
    return max(abs(error) for error in errors)


# ============================================================================
# Pass and edge equations
# ============================================================================
# phase error: output rising edge less the input rising edge it meets

def phase_error_ps(tables, period, duty, fall, rise, duty_mode, port=None):
    launch = tables.pass_ps(fall, "launch", duty, port)
    relaunch = tables.pass_ps(fall if duty_mode else rise, "relaunch", duty, port)
    return launch + relaunch - period


def output_duty(tables, period, duty, rise, port=None):
    """High time over period; the low time is pass 2."""
    return 1.0 - tables.pass_ps(rise, "relaunch", duty, port) / period


def detector_offset_ps(tables, duty):
    """Flip point at the input duty, straight between 20 and 80 % and beyond.

    Tables of a lock deck hold its flip point, detector_offset_ps, at its
    own duty lock_duty, and serve at that duty only. Other tables that hold
    the 20 % flip point alone serve at 20 % only.
    """
    lock_duty = getattr(tables, "lock_duty", None)
    if lock_duty is not None:
        if abs(duty - lock_duty) > 1e-9:
            raise ModelError(f"the tables hold the detector offset at the lock deck's "
                             f"{lock_duty:.0%} duty only, not {duty:.0%}")
        return tables.detector_offset_ps
    low = tables.detector_offset_20_ps
    high = tables.detector_offset_80_ps
    if low is None:
        raise ModelError("the tables hold no detector offset at 20 % duty")
    if high is None:
        if abs(duty - 0.2) > 1e-9:
            raise ModelError(f"the tables hold the detector offset at 20 % duty only, not {duty:.0%}")
        return low
    return low + (high - low) * (duty - 0.2) / 0.6


def detector_early(tables, error_ps, duty):
    """pd_early: the output rose earlier than the detector's flip point."""
    return int(error_ps - detector_offset_ps(tables, duty) < 0)


def balance_code(tables, period, duty, path_pair=("launch", "relaunch")):
    """Real code at which two passes at one code fill one period, by bisection."""
    def excess(code):
        return sum(tables.pass_ps(code, path, duty) for path in path_pair) - period

    low, high = 0.0, float(tables.codes[-1])
    if excess(low) > 0 or excess(high) < 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def insertion_code(tables, parameters=None):
    """Insertion register that centres the TDC seed on the duty search's end over the range.

    The seed is the scaled TDC reading less this value, so it takes
    up both the line's insertion and the TDC's constant offset. Periods that
    the line cannot balance at 50 % duty or the TDC cannot decode are left
    out, and their cases fail in the sweep.
    """
    p = parameters or Parameters.from_rtl()
    differences = []
    for index in range(9):
        frequency = RANGE_GHZ[0] + (RANGE_GHZ[1] - RANGE_GHZ[0]) * index / 8
        period = period_from_ghz(frequency)
        code = balance_code(tables, period, 0.5)
        if code is None:
            continue
        ring, far, mid = tdc_samples(tables, period)
        value, valid = tdc_encode(ring, far, mid, p.recirc_half_units)
        if valid:
            differences.append(p.seed_scaled(value) - code)
    if len(differences) < 2:
        raise ModelError("fewer than two periods of the range both balance and decode")
    value = round((max(differences) + min(differences)) / 2)
    if not 0 <= value <= 1023:
        raise ModelError(f"insertion {value} does not fit the 10-bit register")
    return value


# ============================================================================
# Closed loop
# ============================================================================
# The bypass handshake takes two flops on the output replica's edges and two
# on the bypass clock, about four input cycles, so byp_ack follows byp_req by
# one logic cycle here, ahead of the logic's own two-flop synchroniser.
HANDSHAKE_CYCLES = 1

# One logic cycle from a code write to the decision that sees it. The write at
# E(4n) lands with the line empty in a search, the launch at E(4n + 1) runs
# at the new codes, the detector races E(4n + 2), retimes on clk_logic
# falling and the logic reads it at E(4n + 4). In tracking the launch at E(4n)
# may mix codes, but the race at E(4n + 2) is the one read.
DECISION_LATENCY = 1

RUN_LIMIT_CYCLES = 1000
PRESET_LIMIT_CYCLES = 8
LOCK_WINDOW_CYCLES = 64
STANDBY_CYCLES = 16
INPUT_PER_LOGIC = 4


@dataclass
class Trace:
    """Per logic cycle, after each rising edge of clk_logic; launched holds
    the line codes of every cycle that launches passes."""
    state:          list = field(default_factory=list)
    fall:           list = field(default_factory=list)
    rise:           list = field(default_factory=list)
    phase_error_ps: list = field(default_factory=list)
    duty:           list = field(default_factory=list)
    pd_early:       list = field(default_factory=list)
    lock:           list = field(default_factory=list)
    out_of_range:   list = field(default_factory=list)
    port:           list = field(default_factory=list)
    launched:       list = field(default_factory=list)
    start_cycles:   int = 0


class Loop:
    """The logic closed around the block tables at one input period and duty."""

    def __init__(self, tables, period, duty, period_error_half_units=0, insertion=None,
                 parameters=None, ports=False):
        self.tables = tables
        self.period = period
        self.duty = duty
        self.p = parameters or Parameters.from_rtl()
        check_tables(tables, self.p)

        # With ports, each cycle's passes take the lock deck's shift of that
        # cycle's port mode; without, every cycle takes the rows alone.
        if ports and getattr(tables, "lock_shift_ps", None) is None:
            raise ModelError("the tables hold no lock deck for the port modes")
        self.ports = ports
        self.port_requests = [0] * (HANDSHAKE_CYCLES + 1)
        if insertion is None:
            insertion = insertion_code(tables, self.p)
        self.logic = Logic(self.p, Registers(start_step=self.p.start_step, insertion=insertion))

        # the TDC's answer, off by the error under test
        ring, far, mid = tdc_samples(tables, period)
        value, valid = tdc_encode(ring, far, mid, self.p.recirc_half_units)
        self.period_half = (value + period_error_half_units) & 0x1FF
        self.period_valid = valid and 0 <= value + period_error_half_units <= 0x1FF

        self.pd_early = 0
        self.acknowledge = [1] * HANDSHAKE_CYCLES
        self.history = [self.codes()] * DECISION_LATENCY
        self.cycle = 0
        self.trace = Trace()

    def port(self):
        """Port mode of the periods that the logic's present outputs launch.

        The port follows the logic's request a handshake later. Without
        ports it is None, and the passes come from the rows alone.
        """
        if not self.ports:
            return None
        return "corrected" if self.port_requests[0] else "bypass"

    def codes(self):
        logic = self.logic
        launching = bool(logic.launch_level and not logic.tdc_mode)
        return logic.fall_line, logic.rise_line, logic.duty_mode, launching, self.port()

    def error(self, codes):
        fall, rise, duty_mode, _, port = codes
        return phase_error_ps(self.tables, self.period, self.duty, fall, rise, duty_mode, port)

    def step(self):
        logic = self.logic

        # detector, on the codes written DECISION_LATENCY edges back
        seen = self.history[0]
        if seen[3]:
            self.pd_early = detector_early(self.tables, self.error(seen), self.duty)

        # logic edge
        logic.clock(self.pd_early, self.acknowledge[0], self.period_half, self.period_valid)
        self.acknowledge = self.acknowledge[1:] + [logic.byp_req]
        self.port_requests = self.port_requests[1:] + [logic.port_corrected]
        self.history = self.history[1:] + [self.codes()]
        self.cycle += 1

        # record
        now = self.codes()
        trace = self.trace
        trace.state.append(STATE_NAMES[logic.state])
        trace.fall.append(logic.fall_code)
        trace.rise.append(logic.rise_code)
        trace.phase_error_ps.append(self.error(now))
        trace.duty.append(output_duty(self.tables, self.period, self.duty, logic.rise_line, now[4]))
        trace.port.append(now[4])
        trace.pd_early.append(self.pd_early)
        trace.lock.append(logic.lock)
        trace.out_of_range.append(logic.out_of_range)
        if now[3]:
            trace.launched += [now[0], now[1]]

    def run_until_lock(self, limit=RUN_LIMIT_CYCLES):
        """Logic cycles to the lock edge, None on out-of-range or at the limit."""
        start = self.cycle
        while self.cycle - start < limit:
            self.step()
            if self.logic.out_of_range:
                return None
            if self.logic.lock:
                return self.cycle - start
        return None


# ============================================================================
# Entry points
# ============================================================================

def lock_codes(tables, period_ps, duty, period_error_half_units=0, ports=False):
    """(fall, rise, lock cycle) from reset; the lock cycle counts logic cycles.

    With ports, each cycle's passes take the lock deck's shift of its port
    mode, as in Loop.
    """
    loop = Loop(tables, period_ps, duty, period_error_half_units, ports=ports)
    cycles = loop.run_until_lock()
    if cycles is None:
        reason = "set out-of-range" if loop.logic.out_of_range else \
            f"did not lock within {RUN_LIMIT_CYCLES} logic cycles"
        raise ModelError(f"{period_ps:.2f} ps at {duty:.0%} duty: {reason}")
    return loop.logic.fall_code, loop.logic.rise_code, cycles


def run_from_preset(tables, period_ps, duty, fall, rise_reference, rise_offset, logic_cycles):
    """Trace of the preset-tracking start, one entry per logic cycle.

    The logic starts from reset with preset_enable, preset_track and the
    preset codes, and loads the tracker at fall and rise_reference +
    rise_offset with the port in bypass; lock and the port's switch follow
    by the logic's own rules. Entry 0 is the clk_logic edge at which those
    codes first reach the line, entry k the k-th edge after it. Each entry
    holds the codes after its edge, the port mode and the output phase error
    in ps of the periods that run at them, from the tables of that mode.
    """
    if logic_cycles < 1:
        raise ModelError("logic_cycles must be at least 1")
    if not -64 <= rise_offset <= 63:
        raise ModelError(f"rise offset {rise_offset} does not fit the 7-bit preset_offset register")
    start = (fall, rise_reference + rise_offset)
    if not 0 <= start[1] <= chain.CODE_MAX:
        raise ModelError(f"start rise code {start[1]} lies off the line")

    # The insertion register stays at its reset value, as in a deck that
    # sets only the preset plusargs; it acts only if a reseed runs the TDC.
    loop = Loop(tables, period_ps, duty, insertion=0, ports=True)
    registers = loop.logic.registers
    registers.preset_enable = 1
    registers.preset_track = 1
    registers.preset_fall = fall
    registers.preset_rise = rise_reference
    registers.preset_offset = rise_offset
    for _ in range(PRESET_LIMIT_CYCLES):
        loop.step()
        if (loop.logic.fall_line, loop.logic.rise_line) == start and loop.codes()[3]:
            break
    else:
        raise ModelError(f"the preset-tracking start did not reach codes {start} in "
                         f"{PRESET_LIMIT_CYCLES} cycles")
    trace = Trace(**{name: values[-1:] for name, values in vars(loop.trace).items()
                     if name not in ("launched", "start_cycles")})
    trace.start_cycles = loop.cycle
    loop.trace = trace
    for _ in range(logic_cycles):
        loop.step()
    return trace


def step_error_pct(reference_ps, compared_ps):
    """Largest difference of two phase error sequences over the initial error, in %.

    reference_ps[0] is the initial phase error. The two sequences are taken
    cycle for cycle and must be of equal length.
    """
    reference = [float(value) for value in reference_ps]
    compared = [float(value) for value in compared_ps]
    if len(reference) < 2 or len(reference) != len(compared):
        raise ModelError(f"sequences of {len(reference)} and {len(compared)} values, "
                         "two or more of equal length needed")
    if not all(math.isfinite(value) for value in reference + compared):
        raise ModelError("a phase error is not finite")
    initial = abs(reference[0])
    if initial < 0.1:
        raise ModelError(f"initial phase error {reference[0]:.3f} ps is too small to scale by")
    return 100.0 * max(abs(a - b) for a, b in zip(reference, compared)) / initial


class ScaledStep:
    """Tables whose fine step is scaled by factor about a pivot code.

    A scaled code beyond either end of the line reads the end's delay.
    """

    def __init__(self, tables, factor, pivot):
        self.tables = tables
        self.factor = factor
        self.pivot = pivot

    def __getattr__(self, name):
        return getattr(self.tables, name)

    def pass_ps(self, code, path, duty, port=None):
        scaled = self.pivot + self.factor * (code - self.pivot)
        return self.tables.pass_ps(min(max(scaled, 0), self.tables.codes[-1]), path, duty, port)


# ============================================================================
# Sweeps
# ============================================================================
RANGE_STEPS = 9
RANGE_DUTIES = (0.20, 0.35, 0.50, 0.65, 0.80)
WIDE_DUTIES = tuple(round(0.1 * tenth, 1) for tenth in range(1, 10))
WIDE_GHZ = 1.6
DUTY_LIMITS = (0.485, 0.515)
PHASE_OFFSET_LIMIT_PS = 5.0


@dataclass
class Case:
    frequency_ghz:  float
    duty:           float
    seed_error:     int
    lock_cycles:    int = None
    duty_pct:       float = None
    spo_ps:         float = None
    relock_cycles:  int = None
    relock_tried:   bool = False
    fall:           int = None
    rise:           int = None
    miss:           str = ""


def run_case(tables, frequency, duty, seed_error, insertion, parameters, relock=True):
    """One case from reset: lock, a window in lock, then standby and relock.

    A case whose codes leave the span where the tables timed every unit
    boundary is a miss, since its passes there are only interpolated.
    """
    case = Case(frequency, duty, seed_error)
    loop = Loop(tables, period_from_ghz(frequency), duty, seed_error, insertion, parameters)
    run_phases(loop, case, relock)
    outside = [code for code in loop.trace.launched if not tables.covers(code)]
    if outside:
        case.miss = f"codes {min(outside)} to {max(outside)} outside the timed span"
    return case


def run_phases(loop, case, relock):
    cycles = loop.run_until_lock()
    if cycles is None:
        case.miss = "out-of-range" if loop.logic.out_of_range else "no lock within the run limit"
        return case
    case.lock_cycles = INPUT_PER_LOGIC * cycles
    case.fall, case.rise = loop.logic.fall_code, loop.logic.rise_code

    # window in lock
    start = len(loop.trace.lock)
    for _ in range(LOCK_WINDOW_CYCLES):
        loop.step()
        if not loop.logic.lock or loop.logic.out_of_range:
            case.miss = "lost lock in the window"
            return case
    duty_window = loop.trace.duty[start:]
    error_window = loop.trace.phase_error_ps[start:]
    case.duty_pct = 100.0 * sum(duty_window) / len(duty_window)
    case.spo_ps = sum(error_window) / len(error_window)
    if not DUTY_LIMITS[0] <= case.duty_pct / 100.0 <= DUTY_LIMITS[1]:
        case.miss = f"duty {case.duty_pct:.2f} %"
    elif abs(case.spo_ps) > PHASE_OFFSET_LIMIT_PS:
        case.miss = f"static phase offset {case.spo_ps:.2f} ps"
    if not relock:
        return case

    # standby at the same frequency
    case.relock_tried = True
    loop.logic.registers.standby_request = 1
    for _ in range(RUN_LIMIT_CYCLES):
        loop.step()
        if loop.logic.state == STANDBY:
            break
    else:
        case.miss = case.miss or "standby not reached"
        return case
    for _ in range(STANDBY_CYCLES):
        loop.step()
    loop.logic.registers.standby_request = 0
    cycles = loop.run_until_lock()
    if cycles is None:
        case.miss = case.miss or "no relock from standby"
        return case
    case.relock_cycles = INPUT_PER_LOGIC * cycles
    return case


@dataclass
class Sweep:
    range_cases:      list
    wide_cases:       list
    seed_error:       int
    tdc_error_half:   float
    tdc_invalid_ghz:  list
    insertion:        int


def sweep(tables, parameters=None):
    """Every range case at the TDC's worst error both ways, and the wide duty cases."""
    p = parameters or Parameters.from_rtl()
    check_tables(tables, p)
    errors, invalid = tdc_errors(tables, p)
    worst = max(abs(error) for error in errors)
    seed_error = max(1, math.ceil(worst - 1e-9))
    insertion = insertion_code(tables, p)
    range_cases = []
    for index in range(RANGE_STEPS):
        frequency = RANGE_GHZ[0] + (RANGE_GHZ[1] - RANGE_GHZ[0]) * index / (RANGE_STEPS - 1)
        for duty in RANGE_DUTIES:
            for sign in (+1, -1):
                range_cases.append(run_case(tables, frequency, duty, sign * seed_error, insertion, p))
    wide_cases = []
    for duty in WIDE_DUTIES:
        for sign in (+1, -1):
            wide_cases.append(run_case(tables, WIDE_GHZ, duty, sign * seed_error, insertion, p,
                                       relock=False))
    return Sweep(range_cases, wide_cases, seed_error, worst, invalid, insertion)


def missed(cases):
    """Input conditions with a miss at either seed error."""
    return {(round(case.frequency_ghz, 4), case.duty) for case in cases if case.miss}


def sweep_figures(tables, parameters=None):
    """The model bench's figures. A case that never locks or relocks sets its
    figure past any limit, in input cycles of the run limit plus one."""
    result = sweep(tables, parameters)
    beyond = INPUT_PER_LOGIC * (RUN_LIMIT_CYCLES + 1)
    conditions = {(round(case.frequency_ghz, 4), case.duty) for case in result.range_cases}
    lock_times = [case.lock_cycles for case in result.range_cases]
    relock_times = [case.relock_cycles for case in result.range_cases if case.relock_tried]
    return {
        "range_cases":      len(conditions),
        "range_misses":     len(missed(result.range_cases)),
        "lock_cycles":      beyond if None in lock_times else max(lock_times),
        "relock_cycles":    beyond if None in relock_times or not relock_times else max(relock_times),
        "wide_duty_misses": len(missed(result.wide_cases)),
    }
