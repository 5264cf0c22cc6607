# ============================================================================
# make_model_cases.py         decision sequences and tables for tests
# ============================================================================
"""Writes the model tests' case files into tests/cases/.

    python3 tests/cases/make_model_cases.py [sequences] [tables]
    python3 tests/cases/make_model_cases.py measured RUN/tables.json

The decision sequences come from the model's own logic closed around an
ideal linear line, with stretches of forced and random decisions, standby,
frequency changes and out-of-range starts spliced in. The RTL and the model
then both replay the recorded decisions. The linear tables are the same
ideal line written as block tables. The measured tables are copied, after
the tables' own checks, from the tables.json that a model or loop bench run
at tt writes into its run folder.
"""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from galdutylock import model  # noqa: E402

CASES = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Linear line
# ----------------------------------------------------------------------------
# About the first cut at tt: a 17 ps unit, 100 ps of insertion on each pass,
# 0.3 ps more on the relaunch path, TDC forward nodes half a unit apart with
# a recirculation path of 3.5 forward stages, the strobe 21 ps behind the
# line input, and a detector offset of 0 ps at 20 % and 0.5 ps at 80 % duty.
UNIT_PS          = 17.0
INSERTION_PS     = 100.0
RELAUNCH_EXTRA   = 0.3
DUTY_SLOPE_PS    = 0.5
LINE_INPUT_PS    = 30.0
RECIRC_STAGES    = 3.5
STROBE_PS        = 51.0
PULSE_WIDTH_PS   = 50.0
DETECTOR_20_PS   = 0.0
DETECTOR_80_PS   = 0.5
CODE_MAX         = 735
UNIT_CODES       = 32


class LinearLine:
    """The linear line with the block tables' attributes and pass_ps."""

    def __init__(self, unit_ps=UNIT_PS):
        half = unit_ps / 4.0
        self.codes = list(range(0, CODE_MAX, UNIT_CODES)) + [CODE_MAX]
        self.forward_ps = [LINE_INPUT_PS] + [LINE_INPUT_PS + 2 * half * j for j in range(1, 25)] \
            + [LINE_INPUT_PS + 49 * half]
        self.lap_ps = (48 + 2 * RECIRC_STAGES) * half
        self.strobe_ps = STROBE_PS
        self.pulse_width_ps = PULSE_WIDTH_PS
        self.detector_offset_20_ps = DETECTOR_20_PS
        self.detector_offset_80_ps = DETECTOR_80_PS
        self.detector_offset_ps = (DETECTOR_20_PS + DETECTOR_80_PS) / 2
        self.detector_offset_worst_ps = max((DETECTOR_20_PS, DETECTOR_80_PS), key=abs)
        self.step_ps = unit_ps / UNIT_CODES
        self.launch_ps = {"20": self.table("launch", 0.2), "80": self.table("launch", 0.8)}
        self.relaunch_ps = {"20": self.table("relaunch", 0.2), "80": self.table("relaunch", 0.8)}

    def pass_ps(self, code, path, duty, port="bypass"):
        # one line for both port modes
        extra = RELAUNCH_EXTRA if path == "relaunch" else 0.0
        return INSERTION_PS + extra + DUTY_SLOPE_PS * (duty - 0.5) + self.step_ps * code

    def table(self, path, duty):
        return [round(self.pass_ps(code, path, duty), 4) for code in self.codes]


# ----------------------------------------------------------------------------
# Decision sequences
# ----------------------------------------------------------------------------

def tq_hex(ring):
    """Ring samples back to tq[25:0] as hex, tq[24] the line input."""
    tq = [0] * 26
    tq[24] = ring[0]
    for unit in range(24):
        tq[unit] = ring[unit + 1]
    tq[25] = ring[25]
    return f"{sum(int(bit) << index for index, bit in enumerate(tq)):07x}"


class Recorder:
    def __init__(self, registers, period, duty=0.5, seed=11):
        self.parameters = model.Parameters.from_rtl()
        self.logic = model.Logic(self.parameters, registers)
        self.line = LinearLine()
        self.period = period
        self.duty = duty
        self.random = random.Random(seed)
        self.pd_early = 0
        self.acknowledge = [1] * model.HANDSHAKE_CYCLES
        self.samples = None
        self.rows = []

    def cycle(self, mode="loop", standby=0, bias=0.5):
        logic = self.logic
        launching = logic.launch_level and not logic.tdc_mode
        if mode == "loop" and launching:
            error = model.phase_error_ps(self.line, self.period, self.duty, logic.fall_line,
                                         logic.rise_line, logic.duty_mode)
            self.pd_early = model.detector_early(self.line, error, self.duty)
        elif mode == "early":
            self.pd_early = 1
        elif mode == "late":
            self.pd_early = 0
        elif mode == "random":
            self.pd_early = int(self.random.random() < bias)
        ring, far, mid = self.samples or model.tdc_samples(self.line, self.period)
        value, valid = model.tdc_encode(ring, far, mid, self.parameters.recirc_half_units)
        byp_ack = self.acknowledge[0]
        logic.registers.standby_request = standby
        logic.clock(self.pd_early, byp_ack, value, valid)
        self.acknowledge = self.acknowledge[1:] + [logic.byp_req]
        self.rows.append(f"{self.pd_early} {byp_ack} {standby} {tq_hex(ring)} {far} {mid}")

    def period_at_distance(self, distances):
        """A period whose seed lies one of distances from the present fall code."""
        p = self.parameters
        for index in range(8000):
            period = 300.0 + 0.05 * index
            ring, far, mid = model.tdc_samples(self.line, period)
            value, valid = model.tdc_encode(ring, far, mid, p.recirc_half_units)
            seed = p.seed_scaled(value) - self.logic.registers.insertion
            if valid and seed - self.logic.fall_code in distances:
                return period
        return None

    def random_samples(self):
        """TDC samples of every kind, for the encoder alone."""
        draw = self.random.random()
        ring = [0] * 26
        if draw < 0.8:
            leading = self.random.randrange(26)
            for back in range(self.random.randint(1, 10)):
                ring[(leading - back) % 26] = 1
        elif draw < 0.86:
            # a one-sample gap behind the front
            leading = self.random.randrange(26)
            for back in (0,) + tuple(range(2, self.random.randint(3, 10))):
                ring[(leading - back) % 26] = 1
        elif draw < 0.9:
            ring = [1] * 26
        elif draw < 0.95:
            for start in self.random.sample(range(0, 26, 4), 2):
                ring[start] = ring[(start + 1) % 26] = 1
        return ring, self.random.randrange(4), self.random.randrange(4)

    def until_lock(self, limit=400, after=20):
        for _ in range(limit):
            self.cycle()
            if self.logic.lock or self.logic.out_of_range:
                break
        for _ in range(after):
            self.cycle()

    def until_state(self, name, limit=400):
        for _ in range(limit):
            if model.STATE_NAMES[self.logic.state] == name:
                return
            self.cycle()
        raise SystemExit(f"state {name} not reached within {limit} cycles")

    def standby(self, cycles=10):
        for _ in range(cycles):
            self.cycle(standby=1)

    def write(self, path, title):
        registers = self.logic.registers
        lines = [f"# generated by tests/cases/make_model_cases.py, do not edit",
                 f"# {title}",
                 "# pd_early byp_ack standby_request tq[25:0] pass_far pass_mid, one line a cycle",
                 "# registers preset_enable preset_track preset_fall preset_rise preset_offset "
                 "start_step insertion",
                 f"registers {registers.preset_enable} {registers.preset_track} "
                 f"{registers.preset_fall} {registers.preset_rise} {registers.preset_offset} "
                 f"{registers.start_step} {registers.insertion}"]
        path.write_text("\n".join(lines + self.rows) + "\n")


def start_up_sequence():
    line = LinearLine()
    insertion = model.insertion_code(line)
    recorder = Recorder(model.Registers(insertion=insertion), 1000.0 / 2.4)

    # reset, TDC, both searches and tracking
    recorder.until_lock(after=30)

    # every kind of TDC sample while tracking, read by no state
    for _ in range(500):
        recorder.samples = recorder.random_samples()
        recorder.cycle()
    recorder.samples = None

    # random decisions, drifting early, then the loop again
    for _ in range(120):
        recorder.cycle("random", bias=0.6)
    recorder.until_lock()

    # loss of lock, held codes kept
    for _ in range(10):
        recorder.cycle("early")
    recorder.until_lock()

    # standby, exit at another frequency
    recorder.standby()
    recorder.period = 1000.0 / 3.0
    recorder.until_lock()

    # standby, exit at the same frequency, relock by tracking
    recorder.standby()
    recorder.until_lock()

    # standby, then a loss of lock during the relock
    recorder.standby()
    for _ in range(16):
        recorder.cycle()
        if model.STATE_NAMES[recorder.logic.state] == "ACQUIRE":
            break
    for _ in range(10):
        recorder.cycle("late")
    recorder.until_lock()

    # standby from tracking with a drifting rise code
    for _ in range(40):
        recorder.cycle("random", bias=0.7)
    recorder.standby(cycles=4)
    recorder.until_lock()

    # standby exits with the new seed at the edges of the held-code window
    window = recorder.parameters.hold_window
    for wanted in ((window, -window), (window + 1, -window - 1)):
        # a fresh search elsewhere gives a fall code that the seed steps can reach
        for attempt in range(20):
            period = recorder.period_at_distance(wanted)
            if period is not None:
                break
            recorder.standby()
            recorder.period = 360.0 + 17.0 * attempt
            recorder.until_lock()
        else:
            raise SystemExit(f"no period puts the seed {wanted} codes from the fall code")
        recorder.standby()
        recorder.period = period
        recorder.until_lock()

    # no pulse in the TDC, out-of-range, then recovery
    recorder.standby()
    recorder.samples = ([0] * 26, 0, 0)
    recorder.until_lock(limit=40, after=5)
    recorder.standby()
    recorder.samples = None
    recorder.until_lock()

    # duty search pushed to code 0
    recorder.standby()
    for _ in range(12):
        recorder.cycle()
    for _ in range(80):
        recorder.cycle("late")
        if recorder.logic.out_of_range:
            break
    for _ in range(5):
        recorder.cycle()
    recorder.standby()
    recorder.period = 1000.0 / 1.6
    recorder.until_lock(after=30)
    return recorder


def preset_sequence():
    line = LinearLine()
    registers = model.Registers(preset_enable=1, preset_fall=150, preset_rise=140,
                                insertion=model.insertion_code(line))
    recorder = Recorder(registers, 1000.0 / 2.8, seed=5)
    recorder.until_lock(after=40)
    for _ in range(60):
        recorder.cycle("random", bias=0.4)
    recorder.until_lock()
    return recorder


def preset_track_sequence():
    line = LinearLine()
    period = 1000.0 / 3.2
    fall = round(model.balance_code(line, period, 0.5))
    registers = model.Registers(preset_enable=1, preset_track=1, preset_fall=fall, preset_rise=fall,
                                preset_offset=-6, insertion=model.insertion_code(line))
    recorder = Recorder(registers, period, seed=7)
    for _ in range(40):
        recorder.cycle()
    for _ in range(200):
        recorder.cycle("random", bias=0.62)
    recorder.until_lock()
    return recorder


def exits_sequence():
    line = LinearLine()
    period = 1000.0 / 2.6
    insertion = model.insertion_code(line)
    parameters = model.Parameters.from_rtl()
    ring, far, mid = model.tdc_samples(line, period)
    value, _ = model.tdc_encode(ring, far, mid, parameters.recirc_half_units)
    below = parameters.seed_scaled(value) - insertion + 5
    fall = round(model.balance_code(line, period, 0.5))
    registers = model.Registers(preset_enable=1, preset_track=1, preset_fall=fall, preset_rise=3,
                                preset_offset=-2, insertion=insertion + below)
    recorder = Recorder(registers, period, seed=13)

    # tracking from rise code 1 pushed late to code 0: the TDC reruns, and its
    # seed 5 codes below code 0 clamps there
    recorder.until_state("ACQUIRE")
    for _ in range(8):
        recorder.cycle("late")
        if model.STATE_NAMES[recorder.logic.state] != "ACQUIRE":
            break
    recorder.until_lock()

    # standby requested in each state before lock, at a new frequency below
    # 2.6 GHz, where the raised insertion leaves the seed in range
    for number, state in enumerate(("TDC_CLEAR", "TDC_ARM", "TDC_EVALUATE", "DUTY_SEARCH",
                                    "PHASE_SEARCH", "ACQUIRE")):
        recorder.standby()
        recorder.period = 1000.0 / (1.7 + 0.15 * number)
        recorder.cycle()
        recorder.until_state(state)
        recorder.standby(cycles=8)
        recorder.until_lock()

    # requests dropped during the wait, and one dropped at once
    for state, held in (("DUTY_SEARCH", 2), ("PHASE_SEARCH", 3), ("ACQUIRE", 1), ("TRACK", 2),
                        ("TDC_ARM", 2)):
        recorder.standby()
        recorder.period = 1000.0 / 2.3 if recorder.period != 1000.0 / 2.3 else 1000.0 / 2.1
        recorder.cycle()
        recorder.until_state(state)
        recorder.standby(cycles=held)
        recorder.until_lock()

    # loss of lock, then standby while waiting for bypass
    for _ in range(10):
        recorder.cycle("early")
        if model.STATE_NAMES[recorder.logic.state] == "WAIT_BYPASS":
            break
    else:
        raise SystemExit("no loss of lock after ten early decisions")
    recorder.standby(cycles=8)
    recorder.until_lock(after=30)
    return recorder


def write_sequences():
    start_up_sequence().write(CASES / "model_compare_start_up.txt",
                              "reset, searches, tracking, loss of lock, standby, frequency change, out-of-range")
    preset_sequence().write(CASES / "model_compare_preset.txt",
                            "preset codes through both searches, random decisions in lock")
    preset_track_sequence().write(CASES / "model_compare_preset_track.txt",
                                  "preset_track start 6 steps short, then a drifting rise code")
    exits_sequence().write(CASES / "model_compare_exits.txt",
                           "tracking exits before lock, seed clamp, standby in each state before lock")


# ----------------------------------------------------------------------------
# Linear tables
# ----------------------------------------------------------------------------

def write_tables():
    from galdutylock.tables import BlockTables

    line = LinearLine()
    tables = BlockTables(
        corner="tt",
        codes=line.codes,
        launch_ps=line.launch_ps,
        relaunch_ps=line.relaunch_ps,
        forward_ps=[round(value, 4) for value in line.forward_ps],
        lap_ps=line.lap_ps,
        strobe_ps=line.strobe_ps,
        pulse_width_ps=line.pulse_width_ps,
        detector_offset_ps=line.detector_offset_ps,
        detector_offset_worst_ps=line.detector_offset_worst_ps,
        detector_offset_20_ps=line.detector_offset_20_ps,
        detector_offset_80_ps=line.detector_offset_80_ps,
    )
    header = ["# generated by tests/cases/make_model_cases.py, do not edit",
              "# block tables of an ideal linear line, lines starting with # are not JSON"]
    (CASES / "model_tables_linear.json").write_text("\n".join(header + [tables.to_json()]) + "\n")


def write_measured(source):
    from galdutylock.tables import BlockTables

    tables = BlockTables.from_json(Path(source).read_text())
    if tables.corner != "tt":
        raise SystemExit(f"{source} holds tables of {tables.corner}, tt expected")
    header = ["# generated by tests/cases/make_model_cases.py measured, do not edit",
              "# block tables from a bench run at tt, lines starting with # are not JSON"]
    (CASES / "model_tables_tt.json").write_text("\n".join(header + [tables.to_json()]) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["measured"]:
        if len(sys.argv) != 3:
            raise SystemExit("measured needs the path of one tables.json")
        write_measured(sys.argv[2])
        sys.exit(0)
    wanted = sys.argv[1:] or ["sequences", "tables"]
    if "sequences" in wanted:
        write_sequences()
    if "tables" in wanted:
        write_tables()
