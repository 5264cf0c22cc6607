# ============================================================================
# tdc_figures.py              TDC decode error through the logic's encoder
# ============================================================================
"""Runs the logic's own TDC encoder on the tdc bench's samples.

The bench prints one line per input period,
`tdc_sample INDEX PERIOD_PS BITS FAR MID`, where BITS holds tq0 to tq25 in
that order, and the figures tdc_unit_ps and tdc_cases. Every sample goes
through dcc_logic in Icarus, and the period it decodes is compared with the
period in forward units of the line.
"""
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = re.compile(r"^tdc_sample\s+(\d+)\s+([0-9.eE+-]+)\s+([01]{26})\s+([0-3])\s+([0-3])\s*$")
FIGURE = re.compile(r"^\s*(tdc_[a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")
REQUIRED = ("tdc_unit_ps", "tdc_cases")
UNIT_CODES = 32


class TdcError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    period_ps: float
    bits: str
    far: int
    mid: int


@dataclass(frozen=True)
class Decode:
    period_half: int
    valid: bool


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------

def parse_log(text):
    """Samples in index order and the bench's figures; any fault raises."""
    samples = {}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("tdc:"):
            raise TdcError(f"line {number}: the bench reports a failure: {stripped}")
        if stripped.startswith("tdc_sample"):
            match = SAMPLE.match(stripped)
            if not match:
                raise TdcError(f"line {number}: sample line not understood: {stripped}")
            index = int(match.group(1))
            if index in samples:
                raise TdcError(f"line {number}: sample {index} given twice")
            samples[index] = Sample(index, float(match.group(2)), match.group(3),
                                    int(match.group(4)), int(match.group(5)))
            continue
        match = FIGURE.match(stripped)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise TdcError(f"figures missing from the log: {', '.join(missing)}")
    cases = int(found["tdc_cases"])
    if cases < 1 or sorted(samples) != list(range(cases)):
        raise TdcError(f"{cases} cases reported, samples {sorted(samples)} found")
    if found["tdc_unit_ps"] <= 0:
        raise TdcError(f"forward unit of {found['tdc_unit_ps']} ps")
    return [samples[index] for index in range(cases)], found


# ----------------------------------------------------------------------------
# Encoder in Icarus
# ----------------------------------------------------------------------------

WRAPPER = """\
`timescale 1ps/1ps

module tdc_decode;

  logic [25:0] tq;
  logic [1:0]  pass_far;
  logic [1:0]  pass_mid;

  dcc_logic core (
    .clk (1'b0), .rst (1'b1), .pd_early (1'b0), .byp_ack (1'b0), .tq (tq),
    .pass_far (pass_far), .pass_mid (pass_mid), .reg_address (3'd0), .reg_data (10'd0),
    .reg_write (1'b0), .fall_ta (), .fall_tb (), .fall_w (), .rise_ta (), .rise_tb (),
    .rise_w (), .duty_mode (), .launch_en (), .tdc_mode (), .tdc_arm (), .byp_req (),
    .lock (), .out_of_range ()
  );

  int file;
  int fields;
  int index;
  int far;
  int mid;
  int decoded = 0;

  initial begin
    $display("parameters %0d %0d %0d", core.RECIRC_HALF_UNITS, core.SEED_SCALE,
             core.HOLD_WINDOW);
    file = $fopen("samples.txt", "r");
    if (file == 0) begin
      $display("error no samples file");
      $finish;
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %b %d %d\\n", index, tq, far, mid);
      if (fields == 4) begin
        pass_far = 2'(far);
        pass_mid = 2'(mid);
        #1;
        $display("decode %0d %0d %0d", index, core.period_half, core.period_valid);
        decoded++;
      end else if (fields != -1) begin
        $display("error sample file at sample %0d", decoded);
        $finish;
      end
    end
    $display("end %0d", decoded);
    $finish;
  end

endmodule
"""


def encode(samples, work, rtl=ROOT / "rtl"):
    """The logic's decode of every sample and its (recirc, seed scale, window) parameters."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise TdcError("iverilog or vvp is not on the PATH")
    sources = sorted(Path(rtl).resolve().glob("*.sv"))
    if not sources:
        raise TdcError(f"no RTL in {rtl}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "tdc_decode.sv").write_text(WRAPPER)
    # Icarus reads %b most significant bit first, so tq25 leads
    (work / "samples.txt").write_text(
        "".join(f"{s.index} {s.bits[::-1]} {s.far} {s.mid}\n" for s in samples))
    compiled = subprocess.run([iverilog, "-g2012", "-o", "tdc_decode.vvp", "tdc_decode.sv"]
                              + [str(source) for source in sources],
                              cwd=work, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise TdcError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run([vvp, "-n", "tdc_decode.vvp"], cwd=work, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise TdcError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return read_decodes(result.stdout, len(samples))


def read_decodes(output, count):
    """Decodes in index order from the wrapper's output; anything short raises."""
    decodes = {}
    parameters = None
    ended = None
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[-1] == "(1ps)" or fields[0] == "VCD":
            continue
        if fields[0] == "decode" and len(fields) == 4:
            decodes[int(fields[1])] = Decode(int(fields[2]), fields[3] == "1")
        elif fields[0] == "parameters" and len(fields) == 4:
            parameters = tuple(int(field) for field in fields[1:])
        elif fields[0] == "end" and len(fields) == 2:
            ended = int(fields[1])
        else:
            raise TdcError(f"encoder output not understood: {line}")
    if parameters is None or ended != count or sorted(decodes) != list(range(count)):
        raise TdcError(f"encoder decoded {len(decodes)} of {count} samples")
    return [decodes[index] for index in range(count)], parameters


# ----------------------------------------------------------------------------
# Error arithmetic
# ----------------------------------------------------------------------------

def decode_errors(samples, decodes, unit_ps):
    """Decoded less true period in forward units, for the valid decodes only."""
    return [decode.period_half / 2 - sample.period_ps / unit_ps
            for sample, decode in zip(samples, decodes) if decode.valid]


def error_figures(errors):
    """Worst raw error, the constant offset that best centres the errors and the worst left."""
    if not errors:
        raise TdcError("no valid decode")
    highest = max(errors)
    lowest = min(errors)
    return {
        "tdc_error_raw_max_units": max(abs(highest), abs(lowest)),
        "tdc_offset_units":        (highest + lowest) / 2,
        "tdc_error_max_units":     (highest - lowest) / 2,
    }


def window_figures(error_max_units, seed_scale, hold_window):
    """Seed error in fall codes and the held-code window that it asks for."""
    seed_error = error_max_units * 2 * seed_scale / 32
    return {
        "tdc_seed_error_max_codes": seed_error,
        "tdc_window_needed_codes":  seed_error + UNIT_CODES,
        "tdc_window_codes":         float(hold_window),
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    """tdc_figures [RUN_LOG], by default the sign-off run's own run.log."""
    if len(argv) > 2:
        print("usage: tdc_figures.py [RUN_LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log_path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log_path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("tdc figures: no run log named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        samples, bench = parse_log(log_path.read_text())
        decodes, parameters = encode(samples, log_path.parent / "tdc_decode")
        recirc, seed_scale, hold_window = parameters
        errors = decode_errors(samples, decodes, bench["tdc_unit_ps"])
        result = error_figures(errors)
        result.update(window_figures(result["tdc_error_max_units"], seed_scale, hold_window))
    except (OSError, TdcError) as error:
        print(f"tdc figures: {error}", file=sys.stderr)
        return 1
    result["tdc_decoded_cases"] = len(errors)
    result["tdc_invalid_cases"] = len(samples) - len(errors)
    for sample, decode in zip(samples, decodes):
        true_units = sample.period_ps / bench["tdc_unit_ps"]
        state = "" if decode.valid else ", invalid"
        print(f"tdc decode: {1e3 / sample.period_ps:.4f} GHz, period_half {decode.period_half}"
              f" ({decode.period_half / 2:.1f} units), true {true_units:.2f} units{state}")
    print(f"tdc decode: encoder lap {48 + recirc} half units, seed scale {seed_scale}/32")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
