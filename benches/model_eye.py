#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from tools import lanemeasure  # noqa: E402

MODEL = ROOT / "model"
EYE_PAIR = ("o4p", "o4n")
STAGE2_PAIR = ("s2p", "s2n")
PAD_PAIR = ("padp", "padn")
CLOCK_PAIR = ("clkp", "clkn")
SOURCE_HALF_EDGE_PS = 16.5
VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1"]
CLOCK_PERIOD_PS = 200.0
SETTLE_BITS = 200000
EYE_BITS = 300
# the channel's pulse and the chain fill before the eye is read
EYE_SETTLE_NS = 4.0
# a model message at this level voids the run
MODEL_FAILURES = re.compile(r"%Error|%Fatal|^\s*(ERROR|FATAL)\b|Assertion failed", re.MULTILINE)


class ModelError(Exception):
    pass


def lane_clock_phase(centre_ps, clock_delay_ps, sampler_centre_ps):
    """CLOCK_PHASE_PS of the lane's clock source that puts the latch decision on centre_ps (mod 100 ps)."""
    return (centre_ps - sampler_centre_ps - clock_delay_ps - SOURCE_HALF_EDGE_PS) % CLOCK_PERIOD_PS


# the eye bench is written into the run folder, because model/ holds only the model for the logic's benches
BENCH = """`timescale 1ps/1fs

module slice_model_bench;

  real vin_mvppd, chain_offset_mv, loop_offset_mv, noise_mv_rms, integrator_mv;
  logic rst_n, loop_en, ofs_hi, ofs_lo, sd_raw, clk312;
  logic [5:0] trim;
  logic [31:0] d;
  int bits, code;

  slice_model slice (.vin_mvppd, .chain_offset_mv, .loop_offset_mv, .noise_mv_rms, .rst_n, .trim, .loop_en,
                     .ofs_hi, .ofs_lo, .sd_raw, .d, .clk312, .integrator_mv);

  // amplitude, offsets, code and length from plusargs, loop closed, reset released after 1 ns
  initial begin
    if (!$value$plusargs("vin_mvppd=%f", vin_mvppd))
      vin_mvppd = 25.0;
    if (!$value$plusargs("chain_offset_mv=%f", chain_offset_mv))
      chain_offset_mv = 0.0;
    if (!$value$plusargs("loop_offset_mv=%f", loop_offset_mv))
      loop_offset_mv = 0.0;
    if (!$value$plusargs("noise_mv_rms=%f", noise_mv_rms))
      noise_mv_rms = 0.0;
    if (!$value$plusargs("trim=%d", code))
      code = 32;
    if (!$value$plusargs("bits=%d", bits))
      bits = 300;
    trim = code[5:0];
    loop_en = 1'b1;
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #(slice_model_pkg::LEAD_IN_PS + bits * slice_model_pkg::BIT_PS - 1000);
    $display("integrator_mv = %.6f", integrator_mv);
    $display("ofs_hi = %0d", ofs_hi);
    $display("ofs_lo = %0d", ofs_lo);
    $display("sd_raw = %0d", sd_raw);
    $finish;
  end

endmodule
"""

# the bathtub's record of the sampler input, one line a bit, set up by plusargs record and start_ps
RECORDER = """  localparam int COLUMNS = @COLUMNS@;
  localparam int STEP_PS = @STEP_PS@;

  int record_file = 0, filled = 0, line_slot = -1;
  real decision_ps, start_ps;
  real row [0:COLUMNS-1];

  initial begin
    string path;
    if (!$value$plusargs("start_ps=%f", start_ps))
      start_ps = slice_model_pkg::LEAD_IN_PS;
    if ($value$plusargs("record=%s", path)) begin
      record_file = $fopen(path, "w");
      if (record_file == 0)
        $fatal(1, "slice_model_bench: cannot write %s", path);
    end
  end

  final
    if (record_file != 0)
      $fclose(record_file);

  // the sampler input every STEP_PS across the bit, centred on the latch decision
  always @(posedge slice.clock_done or negedge slice.clock_done) begin
    real offset;
    int slot, index;
    if (record_file != 0 && $realtime >= start_ps) begin
      if (line_slot < 0) begin
        decision_ps = slice.clock.crossing_ps + slice.sampler.centre_ps;
        offset = $realtime - decision_ps;
        offset -= slice_model_pkg::BIT_PS * $floor(offset / slice_model_pkg::BIT_PS + 0.5);
        $fdisplay(record_file, "# first_offset_ps %.6f step_ps %0d columns %0d",
                  offset - $floor(offset + slice_model_pkg::BIT_PS / 2), STEP_PS, COLUMNS);
      end
      offset = $realtime - decision_ps;
      slot = $rtoi($floor(offset / slice_model_pkg::BIT_PS + 0.5));
      index = $rtoi($floor(offset - slot * slice_model_pkg::BIT_PS + slice_model_pkg::BIT_PS / 2));
      if (slot != line_slot) begin
        if (filled == COLUMNS) begin
          for (int column = 0; column < COLUMNS; column++)
            $fwrite(record_file, "%.4f ", row[column]);
          $fwrite(record_file, "\\n");
        end
        line_slot = slot;
        filled = 0;
      end
      if (index % STEP_PS == 0 && index / STEP_PS < COLUMNS) begin
        row[index / STEP_PS] = slice.o4_mv;
        filled++;
      end
    end
  end
"""


def bench(recorder=None):
    """Text of the eye bench; recorder (columns, step_ps) adds the record of the sampler input."""
    if recorder is None:
        return BENCH
    columns, step_ps = recorder
    if int(columns) < 1 or int(step_ps) < 1:
        raise ModelError(f"a record of {columns} columns {step_ps} ps apart")
    record = RECORDER.replace("@COLUMNS@", str(int(columns))).replace("@STEP_PS@", str(int(step_ps)))
    return BENCH.replace("\nendmodule\n", f"\n{record}\nendmodule\n")


def model_sources():
    blocks = sorted(path for path in MODEL.glob("*.sv") if path.name not in ("model_pkg.sv", "slice_model.sv"))
    return [MODEL / "model_pkg.sv", *blocks, MODEL / "slice_model.sv"]


def build(folder, recorder=None):
    """Verilator build of the model and its eye bench; the settling run is 70 times faster than in Icarus."""
    folder = Path(folder)
    source = folder / "slice_model_bench.sv"
    source.write_text(bench(recorder))
    done = subprocess.run(["verilator", *VERILATOR_FLAGS, "--top-module", "slice_model_bench", "-Mdir", str(folder / "obj"),
                           "-o", "slice_model_bench", *map(str, model_sources()), str(source)],
                          capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    executable = folder / "obj" / "slice_model_bench"
    if done.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed, see {folder / 'verilator.log'}:\n{done.stderr[-2000:]}")
    return executable


def run(executable, params, folder, name, **plusargs):
    """Run the model bench and return its printed figures."""
    arguments = [str(executable), f"+params={params}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    log = Path(folder) / f"{name}.log"
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    bad = MODEL_FAILURES.search(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise ModelError(f"model run {name} failed ({bad[0] if bad else f'exit {done.returncode}'}); see {log}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    return {key: float(value) for key, value in figures.items()}


@dataclass
class ModelEye:
    eye_height_mv: float
    eye_height_s2_mv: float
    data_delay_ps: float
    data_delay_s2_ps: float
    clock_delay_ps: float
    decision_delay_ps: float
    sampling_instant_ps: float
    clock_phase_ps: float
    integrator_start_mv: float
    eye_left_ps: float
    eye_right_ps: float
    bits: int


def model_eye(params, folder, vin_mvppd, trim, bits=EYE_BITS, settle_bits=SETTLE_BITS):
    """Settle the loop in the coarse view, then run the fine view for bits of PRBS7 and measure its eyes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    values, _ = characterise.read_params(params)
    executable = build(folder)
    common = {"vin_mvppd": f"{vin_mvppd:g}", "trim": int(trim)}
    settled = run(executable, params, folder, "model_settle", view="coarse", bits=settle_bits, **common)
    if "integrator_mv" not in settled:
        raise ModelError("the settling run printed no integrator state")
    start = settled["integrator_mv"]
    dump = folder / "model_eye.dat"
    run(executable, params, folder, "model_eye", view="fine", bits=bits, dump=dump, integrator_mv=f"{start:.6f}", **common)

    table = lanemeasure.read_table(dump)
    return measure_eye(table, values, start, bits)


def measure_eye(table, values, integrator_start_mv, bits, settle_ns=EYE_SETTLE_NS):
    """The model's eyes and delays, measured with the functions that the lane applies to the transistors.

    The instants start at the model's latch decisions (latch clock crossings plus sampler_centre_ps) and move
    to the centre of the stage-4 eye (lanemeasure.eye_centre). The eye height there is eye_opening's,
    stage 2's eye is shifted_eye_height's at those instants, and the delays are data_delay's from the pad.
    """
    time = table.time
    pad, stage2, stage4 = (table.differential(pair) for pair in (PAD_PAIR, STAGE2_PAIR, EYE_PAIR))
    decisions, rising = lanemeasure.sampling_instants(time, table.differential(CLOCK_PAIR),
                                                      values["sampler_centre_ps"], settle_ns)
    centre = lanemeasure.eye_centre(time, stage4, decisions, rising)
    instants = decisions + centre.centre_ps * 1e-12
    instants = instants[instants <= time[-1]]
    eye = lanemeasure.eye_opening(np.interp(instants, time, stage4))
    left, right, _ = lanemeasure.eye_edges(time, stage4, instants)
    shifted = lanemeasure.shifted_eye_height(time, stage2, stage4, instants, settle_ns=settle_ns)
    delay = lanemeasure.data_delay(time, pad, stage4, settle_ns=settle_ns)
    delay_s2 = lanemeasure.data_delay(time, pad, stage2, settle_ns=settle_ns)
    phase = (instants[0] * 1e12) % (CLOCK_PERIOD_PS / 2)
    return ModelEye(
        eye_height_mv=eye.height_mv,
        eye_height_s2_mv=shifted.height_mv,
        data_delay_ps=delay.mean_ps,
        data_delay_s2_ps=delay_s2.mean_ps,
        clock_delay_ps=values["clock_delay_ps"],
        decision_delay_ps=values["clock_delay_ps"] + values["sampler_centre_ps"],
        sampling_instant_ps=phase,
        clock_phase_ps=lane_clock_phase(phase, values["clock_delay_ps"], values["sampler_centre_ps"]),
        integrator_start_mv=integrator_start_mv,
        eye_left_ps=float(left.min() * 1e12),
        eye_right_ps=float(right.min() * 1e12),
        bits=bits,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/model_eye.py",
                                     description="Eye of the real-number model at one amplitude and trim code.")
    parser.add_argument("--params", required=True, help="parameter file written by characterise.py")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--vin-mvppd", type=float, default=25.0, help="source amplitude (default 25)")
    parser.add_argument("--trim", type=int, default=32, help="trim code (default 32)")
    parser.add_argument("--bits", type=int, default=EYE_BITS, help=f"bits of the fine run (default {EYE_BITS})")
    args = parser.parse_args(argv)
    if not 0 <= args.trim <= 63 or args.bits < 50 or args.vin_mvppd <= 0:
        parser.error("--trim must lie in 0 to 63, --bits at least 50 and --vin-mvppd positive")
    try:
        result = model_eye(args.params, args.folder, args.vin_mvppd, args.trim, args.bits)
    except (ModelError, characterise.CharacteriseError, lanemeasure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lanemeasure.figure_lines(asdict(result).items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
