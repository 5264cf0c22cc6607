# ============================================================================
# mismatch_bench.py           fixed-seed threshold mismatch on the pass path
# ============================================================================
"""Output duty at 3.2 GHz and 20 % input duty over fixed-seed mismatch samples.

Each sample draws a threshold offset for every transistor of the input
buffer, pulse generator, coarse line, fine line, pass select and output
flop, and runs its own duty calibration on the full chain from CLK_IN to
q_rep. The kit's BUFx4 driver, the detector, the divider and the bench's
own parts keep their nominal thresholds.
"""
import re
import resource
import sys
from dataclasses import dataclass, replace

import numpy as np

from galdutylock import chain
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError, corner_from_environment

PROBES = ["clk_in", "q_rep"]

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
# The offset is the BSIM-CMG instance parameter delvtrand. In a one-inverter
# deck at tt, +50 mV moved the NMOS threshold from 0.227 to 0.177 V and the
# PMOS threshold from -0.191 to -0.141 V, and the falling delay into 1 fF
# from 6.09 to 5.41 ps. A positive value lowers the threshold magnitude,
# which does not matter for a draw symmetric about zero. A misspelt name
# (delvtrandom) stopped ngspice with "unknown parameter" and exit code 1.

SEEDS   = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20)
SIGMA_V = 0.015
BLOCKS  = ("dcc_inbuf", "dcc_pulsegen", "dcc_coarse_line", "dcc_fine_line",
           "dcc_pass_select", "dcc_outflop")

PERIOD_PS  = 312.5
INPUT_DUTY = 0.2

# The nominal circuit times two codes either side of its estimated
# crossing, and a crossing outside them is timed again on the next bracket
# in its direction. Each sample reads one period at the nominal code and
# takes its crossing from its own two passes there and the nominal slopes;
# a crossing more than REACH codes away is timed again at its own code.
# Either rerun happens at most RERUNS times.
NOMINAL_HALF_SPAN = 12
REACH             = 6
RERUNS            = 2

# The layout places each run's end and writes from straight-line pass
# delays, which fell up to 2 ps short near the 3.2 GHz codes under
# mismatch, so every run is held LATE_PS longer.
LATE_PS = 15.0

# The timing run takes code 256 in place of 735, with 400 ps allowed a pass
# (299 ps at ss), which saves 0.8 ns of run and brackets the 3.2 GHz codes
# of every corner.
TIMING_CODE    = 256
TIMING_PASS_PS = 400.0

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

TOKEN  = re.compile(r"[^\s{}]*\{[^{}]*\}|[^\s{}]+")
NAME   = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    defaults: dict
    body: tuple


def tokens(line):
    """Words of a netlist line, a brace expression kept whole."""
    found = TOKEN.findall(line)
    if "".join(found) != "".join(line.split()):
        raise SpiceError(f"unbalanced braces in: {line}")
    return found


def keyed(word):
    return "=" in word and not word.startswith("{")


def parameter(word):
    name, _, value = word.partition("=")
    if not name or not value:
        raise SpiceError(f"parameter {word!r} has no name or no value")
    return name.lower(), value


def read_subcircuits(text):
    """Subcircuits of a netlist by lower-case name."""
    found, current = {}, None
    for line in chain.logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SpiceError("a .subckt line names no subcircuit")
            if current is not None:
                raise SpiceError(f"subcircuit {words[1]} is nested in {current[0]}")
            ports = tuple(w.lower() for w in words[2:] if not keyed(w))
            defaults = dict(parameter(w) for w in words[2:] if keyed(w))
            current = (words[1].lower(), ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends with no open subcircuit")
            name, ports, defaults, body = current
            if name in found:
                raise SpiceError(f"subcircuit {name} is defined twice")
            found[name] = Subcircuit(name, ports, defaults, tuple(body))
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")
    return found


def spice_number(text):
    """Value of a plain SPICE number such as 46n, or None."""
    text = text.strip()
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match.group(3) or ""
    return float(text[:len(text) - len(suffix)]) * SCALE.get(suffix.lower(), 1.0)


def number_text(value):
    return str(int(value)) if value == int(value) and abs(value) < 1e9 else repr(value)


def substitute(word, values):
    """word with the local parameters of each brace expression replaced by
    their values; an expression left as one number loses its braces."""
    def expression(match):
        inner = NAME.sub(lambda m: f"({values[m.group(0).lower()]})"
                         if m.group(0).lower() in values else m.group(0), match.group(1))
        bare = inner.strip()
        while bare.startswith("(") and bare.endswith(")"):
            bare = bare[1:-1].strip()
        number = spice_number(bare)
        return number_text(number) if number is not None else "{" + inner + "}"

    return re.sub(r"\{([^{}]*)\}", expression, word)


def resolved(value, values):
    """A parameter value, in the scope that passes it, as expression text."""
    text = substitute(value, values)
    if text.startswith("{") and text.endswith("}"):
        return text[1:-1]
    number = spice_number(text)
    if number is None:
        raise SpiceError(f"parameter value {value!r} is neither a number nor an expression")
    return number_text(number)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
# A subcircuit's devices are shared by all its instances, so each instance
# of a listed block is expanded down to its devices, which gives every
# transistor a line of its own for its offset. Names follow ngspice's own
# expansion (device N.xinbuf.xrc1.nn, net xinbuf.ckb), so the flat deck's
# devices and nodes are named as in the hierarchical one.


def flatten(body, subcircuits, blocks=BLOCKS):
    """Top-level lines with every instance of the listed blocks expanded,
    and the names of those blocks' transistors in netlist order."""
    lines, transistors, found = [], [], set()
    listed = {b.lower() for b in blocks}
    for line in body:
        words = tokens(line)
        target = called(words)
        if target not in listed:
            lines.append(line)
            continue
        found.add(target)
        expand(words, None, subcircuits, lines, transistors, [])
    if listed - found:
        raise SpiceError(f"no instance of {sorted(listed - found)} to flatten")
    return lines, transistors


def called(words):
    """Subcircuit that an instance line calls, or None for another element."""
    if words[0][0].lower() != "x":
        return None
    positional = [w for w in words[1:] if not keyed(w)]
    if not positional:
        raise SpiceError(f"instance {words[0]} names no subcircuit")
    return positional[-1].lower()


@dataclass(frozen=True)
class Scope:
    path: str
    connections: dict
    values: dict


def expand(words, scope, subcircuits, lines, transistors, parents):
    """Devices of one instance, appended to lines; scope is None at the top."""
    target = called(words)
    if target not in subcircuits:
        raise SpiceError(f"instance {words[0]} calls {target}, which the netlist does not define")
    if target in parents:
        raise SpiceError(f"subcircuit {target} calls itself")
    cell = subcircuits[target]
    positional = [w for w in words[1:] if not keyed(w)][:-1]
    nodes = [net(n, scope) for n in positional]
    if len(nodes) != len(cell.ports):
        raise SpiceError(f"instance {words[0]} has {len(nodes)} nodes, {target} "
                         f"{len(cell.ports)} ports")
    values = {key: resolved(value, {}) for key, value in cell.defaults.items()}
    for word in filter(keyed, words[1:]):
        key, value = parameter(word)
        if key not in values:
            raise SpiceError(f"instance {words[0]} sets {key}, which {target} does not take")
        values[key] = resolved(value, scope.values if scope else {})
    name = words[0].lower()
    inner = Scope(f"{scope.path}.{name}" if scope else name, dict(zip(cell.ports, nodes)), values)

    for line in cell.body:
        parts = tokens(line)
        kind = parts[0][0].lower()
        device = f"{parts[0][0].upper()}.{inner.path}.{parts[0].lower()}"
        if kind == "x":
            expand(parts, inner, subcircuits, lines, transistors, parents + [target])
        elif kind == "n":
            fixed = [w for w in parts[1:] if not keyed(w)]
            settings = [substitute(w, values) for w in parts[1:] if keyed(w)]
            if len(fixed) < 2:
                raise SpiceError(f"device {parts[0]} in {target} has no nodes or no model")
            if any(parameter(w)[0] == "delvtrand" for w in settings):
                raise SpiceError(f"device {parts[0]} in {target} already sets delvtrand")
            connected = [net(n, inner) for n in fixed[:-1]] + [fixed[-1]]
            lines.append(" ".join([device] + connected + settings))
            transistors.append(device)
        elif kind in "cr":
            if len(parts) < 4 or any(keyed(w) for w in parts[1:4]):
                raise SpiceError(f"element {parts[0]} in {target} needs two nodes and a value")
            connected = [net(n, inner) for n in parts[1:3]]
            lines.append(" ".join([device] + connected + [substitute(w, values)
                                                          for w in parts[3:]]))
        else:
            raise SpiceError(f"element {parts[0]} in {target} is not a transistor, capacitor, "
                             "resistor or instance, so it can not be flattened")


def net(node, scope):
    node = node.lower()
    if scope is None or node == "0":
        return node
    if node in scope.connections:
        return scope.connections[node]
    return f"{scope.path}.{node}"


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------


def draw(seed, transistors, sigma=SIGMA_V):
    """Offset in volts of each transistor, from numpy's default_rng(seed) in
    the order given."""
    if len(set(transistors)) != len(transistors):
        raise SpiceError("a transistor is named twice, so it can not have its own offset")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(transistors))
    return dict(zip(transistors, values))


def with_offsets(lines, offsets):
    """Lines with delvtrand set on every device named in offsets."""
    placed, result = set(), []
    for line in lines:
        name = line.split(maxsplit=1)[0]
        if name in offsets:
            if name in placed:
                raise SpiceError(f"device {name} appears twice")
            line = f"{line} delvtrand={offsets[name]:.6e}"
            placed.add(name)
        result.append(line)
    if placed != set(offsets):
        raise SpiceError(f"no line for {sorted(set(offsets) - placed)[:5]}")
    return result


# ----------------------------------------------------------------------------
# Settled state
# ----------------------------------------------------------------------------
# Every sample starts from the node voltages of the nominal run just after
# its last pass, and the nominal run itself from those of the timing run
# (chain.settled_state). The first period after such a start is not read:
# at ss its pass 2 ran about 6 ps slow (seed 14 at code 38, 158.3 ps against
# 152.2 ps in the two periods after it, which agreed within 0.06 ps), and
# neither 200 ps more before the first edge nor a state taken 120 ps after
# the last pass changed that. Each run therefore starts with a lead period
# at its first codes.


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# The duty search ends where two passes at the fall code fill the period,
# pass 1 from CLK_IN to q_rep falling and pass 2 from q_rep falling to q_rep
# rising through the relaunch path. In lock the output's high time is pass
# 1 at that code and the rise code puts the rising edge on the next input
# edge, so the duty is pass 1 over the period. The search ends on a whole
# code within one step of the crossing; the bench takes the whole code
# nearest the crossing. Both passes are read straight in code from the
# timed codes, so a bow common to the two passes moves the code but not
# the duty: the duty is about half of one period plus half the difference
# of the two passes, whatever the slope.


class BracketError(MeasureError):
    """The crossing lies outside the timed codes, below (side -1) or above (+1)."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def passes_in_order(codes, launch, relaunch):
    """Codes and both pass delays as arrays in ascending code order."""
    codes = np.asarray(codes, dtype=float)
    launch = np.asarray(launch, dtype=float)
    relaunch = np.asarray(relaunch, dtype=float)
    if codes.ndim != 1 or len(codes) < 2 or launch.shape != codes.shape or \
            relaunch.shape != codes.shape:
        raise MeasureError("the calibration needs two or more codes, each with both passes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(launch))
            and np.all(np.isfinite(relaunch))):
        raise MeasureError("a code or pass delay is not finite")
    if np.any(codes != np.round(codes)) or len(set(codes)) != len(codes):
        raise MeasureError("the calibration codes must be distinct whole numbers")
    if np.any(launch <= 0) or np.any(relaunch <= 0):
        raise MeasureError("a pass delay is not positive")
    order = np.argsort(codes)
    codes, launch, relaunch = codes[order], launch[order], relaunch[order]
    if np.any(np.diff(launch + relaunch) <= 0):
        raise MeasureError("the two passes do not lengthen with the code")
    return codes, launch, relaunch


def crossing(codes, launch, relaunch, period=PERIOD_PS):
    """Code at which two passes fill the period, straight between the timed
    codes; a crossing outside them raises BracketError."""
    codes, launch, relaunch = passes_in_order(codes, launch, relaunch)
    total = launch + relaunch
    if period < total[0]:
        raise BracketError(f"two passes at code {codes[0]:.0f} take {total[0]:.2f} ps, over "
                           f"the {period} ps period", -1)
    if period > total[-1]:
        raise BracketError(f"two passes at code {codes[-1]:.0f} take {total[-1]:.2f} ps, under "
                           f"the {period} ps period", +1)
    return float(np.interp(period, total, codes))


def calibrated(codes, launch, relaunch, period=PERIOD_PS):
    """Calibrated fall code, output duty in percent and the crossing."""
    at = crossing(codes, launch, relaunch, period)
    codes, launch, _ = passes_in_order(codes, launch, relaunch)
    code = int(np.floor(at + 0.5))
    return code, 100.0 * float(np.interp(code, codes, launch)) / period, at


def check_input_low(waves, launch):
    """CLK_IN is low at the end of every pass 1, as at 20 % duty, since the
    launch path's end part depends on its level."""
    rising = waves.edges("clk_in", 1)
    falling = waves.edges("clk_in", -1)
    for start, delay in zip(rising, launch):
        if len(falling[(falling > start) & (falling < start + delay)]) != 1:
            raise MeasureError(f"CLK_IN from {start:.1f} ps is not low at the end of pass 1")


@dataclass
class Sample:
    seed: int
    code: int
    duty_pct: float
    crossing: float
    codes: tuple
    runs: int


@dataclass(frozen=True)
class Slopes:
    """Nominal pass-1 and two-pass slopes near the nominal crossing, ps a code."""
    launch: float
    total: float

    def __post_init__(self):
        if not (np.isfinite(self.launch) and np.isfinite(self.total)) or self.launch <= 0 \
                or self.total <= self.launch:
            raise MeasureError(f"nominal slopes {self.launch} and {self.total} ps a code "
                               "are not those of a line")


def nominal_slopes(codes, launch, relaunch):
    """Chord slopes of pass 1 and of both passes between the lowest and the
    highest timed code."""
    codes, launch, relaunch = passes_in_order(codes, launch, relaunch)
    span = codes[-1] - codes[0]
    return Slopes(launch=float(launch[-1] - launch[0]) / span,
                  total=float(launch[-1] + relaunch[-1] - launch[0] - relaunch[0]) / span)


def calibrated_at(code, launch, relaunch, slopes, period=PERIOD_PS):
    """Calibrated fall code, output duty in percent and the crossing, from
    both passes of a sample at one code and the nominal slopes.

    The sample's own two passes set how far its crossing lies from the
    timed code; the nominal slope only converts that time into codes, a
    few codes at most, so a slope error of 10 % moves the crossing by a
    tenth of that distance.
    """
    if isinstance(code, bool) or code != int(code) or code < 0:
        raise MeasureError(f"code {code} is not a whole number of 0 or more")
    if not (np.isfinite(launch) and np.isfinite(relaunch)) or launch <= 0 or relaunch <= 0:
        raise MeasureError(f"passes {launch} and {relaunch} ps are not positive delays")
    at = code + (period - launch - relaunch) / slopes.total
    calibrated_code = int(np.floor(at + 0.5))
    duty = 100.0 * (launch + slopes.launch * (calibrated_code - code)) / period
    return calibrated_code, duty, at


def read_at_code(corner, timing, core, name, code, conditions, commands=()):
    """Both passes at one code, in the period after a lead period at the
    same code, started from the settled state in conditions (.ic lines),
    with CLK_IN high for 20 % of 312.5 ps; returns the passes, the
    waveforms and the run's stop time."""
    periods = [chain.Period(code, code)] * 2
    stimulus = chain.layout(periods, timing, high=INPUT_DUTY * PERIOD_PS, settled=True)
    stimulus.stop_ps += LATE_PS
    waves, _ = chain.simulate(corner, stimulus, PROBES, name, extra=conditions, core=core,
                              commands=commands, steps=(chain.corner_step(corner),))
    waves = chain.SettledWaves(waves.columns, waves.half)
    launch, relaunch = chain.read_passes(waves, len(periods))
    check_input_low(waves, launch)
    return float(launch[-1]), float(relaunch[-1]), waves, stimulus.stop_ps


def nominal_bracket(centre):
    """The two codes timed about centre, moved inside the line where centre
    lies within NOMINAL_HALF_SPAN of an end."""
    span = 2 * NOMINAL_HALF_SPAN
    if not 0 <= centre <= chain.CODE_MAX:
        raise MeasureError(f"nominal: code {centre} leaves the line's range")
    low = min(max(centre - NOMINAL_HALF_SPAN, 0), chain.CODE_MAX - span)
    return low, low + span


def calibrate_nominal(corner, timing, core, centre, conditions):
    """Two codes timed either side of centre, one period each after a lead
    period at the lower one, then calibrated; a crossing outside them moves
    the pair, at most RERUNS times. Returns the sample, its slopes, the last run's waveforms and
    name, and the simulated time."""
    simulated = 0.0
    for attempt in range(RERUNS + 1):
        codes = nominal_bracket(centre)
        periods = [chain.Period(code, code) for code in (codes[0],) + codes]
        stimulus = chain.layout(periods, timing, high=INPUT_DUTY * PERIOD_PS, settled=True)
        stimulus.stop_ps += LATE_PS
        simulated += stimulus.stop_ps
        name = "nominal" if attempt == 0 else f"nominal_{attempt}"
        waves, _ = chain.simulate(corner, stimulus, PROBES, name, extra=conditions, core=core,
                                  commands=[f"write {name}.raw"],
                                  steps=(chain.corner_step(corner),))
        waves = chain.SettledWaves(waves.columns, waves.half)
        launch, relaunch = chain.read_passes(waves, len(periods))
        check_input_low(waves, launch)
        launch, relaunch = launch[1:], relaunch[1:]
        try:
            code, duty, at = calibrated(codes, launch, relaunch)
        except BracketError as outside:
            if attempt == RERUNS:
                raise MeasureError(f"nominal: {outside}, after {RERUNS} reruns") from None
            centre += 2 * NOMINAL_HALF_SPAN * outside.side
            continue
        sample = Sample(None, code, duty, at, codes, attempt + 1)
        return sample, nominal_slopes(codes, launch, relaunch), waves, name, simulated
    raise MeasureError("nominal: no bracket")


def calibrate_sample(corner, timing, core, seed, centre, slopes, conditions):
    """One period read at centre, calibrated with the nominal slopes; a crossing
    more than REACH codes away is timed again at its nearest code, at most
    RERUNS times. Returns the sample and the simulated time."""
    simulated = 0.0
    for attempt in range(RERUNS + 1):
        if not 0 <= centre <= chain.CODE_MAX:
            raise MeasureError(f"seed {seed}: code {centre} leaves the line's range")
        name = f"seed_{seed}" if attempt == 0 else f"seed_{seed}_{attempt}"
        launch, relaunch, _, stop = read_at_code(corner, timing, core, name, centre,
                                                 conditions)
        simulated += stop
        code, duty, at = calibrated_at(centre, launch, relaunch, slopes)
        if abs(at - centre) <= REACH:
            return Sample(seed, code, duty, at, (centre,), attempt + 1), simulated
        centre = code
    raise MeasureError(f"seed {seed}: crossing {at:.1f} still more than {REACH} codes from "
                       f"the timed code after {RERUNS} reruns")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def nominal_estimate(timing, period=PERIOD_PS):
    """Code at which the straight-line timing's two passes fill the period."""
    slope = timing.launch_slope + timing.relaunch_slope
    return int(round((period - timing.launch_zero - timing.relaunch_zero) / slope))


def measure_mismatch(corner):
    """Figures of the mismatch bench at one corner, and its samples."""
    core = chain.read_core()
    lines, transistors = flatten(core.body, read_subcircuits(corner.netlist.read_text()))
    nominal_core = replace(core, body=lines)
    step = chain.corner_step(corner)

    # nominal timing from zero
    stimulus = chain.ends_stimulus(TIMING_CODE, TIMING_PASS_PS)
    waves, _ = chain.simulate(corner, stimulus, PROBES, "nominal_timing", core=nominal_core,
                              commands=["write nominal_timing.raw"], steps=(step,))
    timing, _, _ = chain.ends_timing(stimulus, waves, TIMING_CODE)
    conditions = chain.settled_state(corner, "nominal_timing", waves, timing)
    simulated = stimulus.stop_ps

    # nominal calibration, whose last pass gives the samples' start
    nominal, slopes, waves, run_name, spent = calibrate_nominal(
        corner, timing, nominal_core, nominal_estimate(timing), conditions)
    conditions = chain.settled_state(corner, run_name, waves, timing)
    (corner.folder / "settled_state.ic").write_text(conditions + "\n")
    for written in corner.folder.glob("nominal*/*.raw"):
        written.unlink()
    simulated += spent

    # one run folder a seed
    samples = []
    for seed in SEEDS:
        seeded = replace(core, body=with_offsets(lines, draw(seed, transistors)))
        sample, spent = calibrate_sample(corner, timing, seeded, seed, nominal.code, slopes,
                                         conditions)
        samples.append(sample)
        simulated += spent

    duties = np.array([s.duty_pct for s in samples])
    codes = np.array([s.code for s in samples])
    figures = {"samples":          len(samples),
               "duty_min_pct":     float(np.min(duties)),
               "duty_max_pct":     float(np.max(duties)),
               "duty_mean_pct":    float(np.mean(duties)),
               "duty_sigma_pct":   float(np.std(duties, ddof=1)) if len(duties) > 1 else 0.0,
               "nominal_code":     nominal.code,
               "nominal_crossing": nominal.crossing,
               "nominal_duty_pct": nominal.duty_pct,
               "launch_slope_ps":  slopes.launch,
               "total_slope_ps":   slopes.total,
               "code_min":         int(np.min(codes)),
               "code_max":         int(np.max(codes)),
               "transistors":      len(transistors),
               "sigma_mv":         1e3 * SIGMA_V,
               "step_ps":          step,
               "simulated_ns":     simulated / 1000.0,
               "reruns":           sum(s.runs - 1 for s in samples)}
    return figures, samples


def main():
    try:
        corner = corner_from_environment()
        figures, samples = measure_mismatch(corner)
    except (SpiceError, MeasureError, ValueError, OSError) as failure:
        print(f"mismatch bench failed: {failure}", file=sys.stderr)
        return 1
    for index, sample in enumerate(samples, 1):
        figures[f"sample_{index:02d}_seed"] = sample.seed
        figures[f"sample_{index:02d}_code"] = sample.code
        figures[f"sample_{index:02d}_crossing"] = sample.crossing
        figures[f"sample_{index:02d}_duty_pct"] = sample.duty_pct
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
