#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import model_eye  # noqa: E402
from model import budget  # noqa: E402
from tools import lanemeasure  # noqa: E402

BITS = 100000
AMPLITUDE_MVPPD = 25.0
STEP_PS = 2
COLUMNS = 50
# bits run ahead of the record, for the channel's pulse and the chain to fill
LEAD_BITS = 60
BIT_PS = 100.0
LEAD_IN_PS = 2000.0
# the curve is drawn this far either side of the eye centre
SPAN_PS = 60.0
RECORD = "bathtub.rec"
BUDGET_NAMES = ["trim_code", "input_noise_uvrms", "output_noise_mvrms", "clock_jitter_ps"]

BENCH = """`timescale 1ps/1fs

module bathtub_bench;

  localparam int COLUMNS = @COLUMNS@;
  localparam int STEP_PS = @STEP_PS@;

  real vin_mvppd, chain_offset_mv, loop_offset_mv, noise_mv_rms, integrator_mv;
  logic rst_n, loop_en, ofs_hi, ofs_lo, sd_raw, clk312;
  logic [5:0] trim;
  logic [31:0] d;
  int bits, code, record_file, filled, line_slot;
  real decision_ps, start_ps;
  real row [0:COLUMNS-1];

  slice_model slice (.vin_mvppd, .chain_offset_mv, .loop_offset_mv, .noise_mv_rms, .rst_n, .trim, .loop_en,
                     .ofs_hi, .ofs_lo, .sd_raw, .d, .clk312, .integrator_mv);

  initial begin
    string path;
    if (!$value$plusargs("vin_mvppd=%f", vin_mvppd))
      vin_mvppd = 25.0;
    if (!$value$plusargs("trim=%d", code))
      code = 32;
    if (!$value$plusargs("bits=%d", bits))
      bits = 300;
    if (!$value$plusargs("start_ps=%f", start_ps))
      start_ps = slice_model_pkg::LEAD_IN_PS;
    chain_offset_mv = 0.0;
    loop_offset_mv = 0.0;
    noise_mv_rms = 0.0;
    trim = code[5:0];
    loop_en = 1'b1;
    rst_n = 1'b0;
    record_file = 0;
    filled = 0;
    line_slot = -1;
    if ($value$plusargs("record=%s", path)) begin
      record_file = $fopen(path, "w");
      if (record_file == 0)
        $fatal(1, "bathtub_bench: cannot write %s", path);
    end
    #1000 rst_n = 1'b1;
    #(slice_model_pkg::LEAD_IN_PS + bits * slice_model_pkg::BIT_PS - 1000);
    $display("integrator_mv = %.6f", integrator_mv);
    if (record_file != 0)
      $fclose(record_file);
    $finish;
  end

  // one line a bit: the sampler input every STEP_PS across the bit, centred on the latch decision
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

endmodule
"""


class BathtubError(Exception):
    pass


def build(folder):
    folder = Path(folder)
    bench = folder / "bathtub_bench.sv"
    bench.write_text(BENCH.replace("@COLUMNS@", str(COLUMNS)).replace("@STEP_PS@", str(STEP_PS)))
    done = subprocess.run(["verilator", *model_eye.VERILATOR_FLAGS, "--top-module", "bathtub_bench",
                           "-Mdir", str(folder / "obj"), "-o", "bathtub_bench", *map(str, model_eye.model_sources()),
                           str(bench)], capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    executable = folder / "obj" / "bathtub_bench"
    if done.returncode != 0 or not executable.is_file():
        raise BathtubError(f"verilator failed, see {folder / 'verilator.log'}:\n{done.stderr[-2000:]}")
    return executable


def record(params, folder, code, bits=BITS, amplitude=AMPLITUDE_MVPPD):
    """Settle the loop in the coarse view, then record bits of the fine view; returns the record's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    executable = build(folder)
    common = {"vin_mvppd": f"{amplitude:g}", "trim": int(code)}
    try:
        settled = model_eye.run(executable, params, folder, "settle", view="coarse", bits=model_eye.SETTLE_BITS, **common)
        if "integrator_mv" not in settled:
            raise BathtubError("the settling run printed no integrator state")
        path = folder / RECORD
        model_eye.run(executable, params, folder, "record", view="fine", bits=bits + LEAD_BITS + 4, record=path,
                      start_ps=f"{LEAD_IN_PS + LEAD_BITS * BIT_PS:g}",
                      integrator_mv=f"{settled['integrator_mv']:.6f}", **common)
    except model_eye.ModelError as error:
        raise BathtubError(str(error)) from None
    return path


def read_record(path):
    """Offsets (ps from the latch decision) of the columns, and the sampler input in mV, one row a bit."""
    try:
        with open(path) as stream:
            header = stream.readline()
            values = np.array(stream.read().split(), dtype=float)
    except OSError as error:
        raise BathtubError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise BathtubError(f"{path}: {error}") from None
    found = re.fullmatch(r"# first_offset_ps (\S+) step_ps (\d+) columns (\d+)\s*", header)
    if not found:
        raise BathtubError(f"{path}: no header line with the first offset, step and columns")
    first, step, columns = float(found[1]), int(found[2]), int(found[3])
    if columns < 3 or len(values) == 0 or len(values) % columns or not np.all(np.isfinite(values)):
        raise BathtubError(f"{path}: {len(values)} values do not fill rows of {columns} finite values")
    return first + step * np.arange(columns), values.reshape(-1, columns)


def windows(offsets, values):
    """Each bit with its neighbours, three bits wide, so that an eye centred anywhere in the bit has both walls."""
    if len(values) < 3:
        raise BathtubError(f"{len(values)} bits recorded, three needed for a window")
    return (np.concatenate([offsets - BIT_PS, offsets, offsets + BIT_PS]),
            np.hstack([values[:-2], values[1:-1], values[2:]]))


def bit_signs(values, candidates=None):
    """+1 or -1 for each row's bit, its sign in the column where the eye is most open; the signs must be PRBS7.

    The centre is sought among the candidate columns (a mask, all by default), and columns that tie for the
    widest opening give their middle one.
    """
    least = np.min(np.abs(values), axis=0)
    if candidates is not None:
        least = np.where(candidates, least, -1.0)
    widest = np.flatnonzero(least >= least.max())
    centre = int(widest[len(widest) // 2])
    bits = values[:, centre] > 0
    alignment = lanemeasure.align_prbs(bits)
    if alignment.errors:
        raise BathtubError(f"the signs at the eye centre differ from PRBS7 in {alignment.errors} of {len(bits)} bits")
    return np.where(bits, 1.0, -1.0), centre


def ber_curve(offsets, values, signs, noise_mv, jitter_ps):
    """Mean error probability over the bits at each offset, from Gaussian noise and jitter through each bit's slope."""
    if noise_mv <= 0 or jitter_ps < 0:
        raise BathtubError(f"noise {noise_mv} mV must be positive and jitter {jitter_ps} ps not negative")
    slope = np.gradient(values, offsets, axis=1)
    sigma = np.sqrt(noise_mv ** 2 + (slope * jitter_ps) ** 2)
    return np.mean(budget.q(values * signs[:, None] / sigma), axis=0)


def opening(offsets, ber, centre, target=budget.TARGET_BER):
    """Offsets (ps) on either side of the centre column where the curve rises through target."""
    level = np.log10(np.maximum(ber, 1e-300))
    goal = np.log10(target)
    if level[centre] > goal:
        raise BathtubError(f"the curve is {ber[centre]:.3g} at the eye centre, above {target:g}")
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(offsets) and level[index + direction] <= goal:
            index += direction
        if not 0 <= index + direction < len(offsets):
            raise BathtubError(f"the curve stays below {target:g} to the {'left' if direction < 0 else 'right'} "
                               "end of the record")
        outer = index + direction
        edges.append(float(np.interp(goal, [level[index], level[outer]], [offsets[index], offsets[outer]])))
    return edges[0], edges[1]


def plot(offsets, ber, left, right, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.semilogy(offsets, np.maximum(ber, 1e-20), color="tab:blue")
    axes.axhline(budget.TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    for edge in (left, right):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling instant from the widest vertical opening (ps)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/bathtub.py",
                                     description="Bathtub of the real-number model with the budget's noise and jitter.")
    parser.add_argument("--run", required=True, help="the model bench's corner folder (char/ and budget/ inside)")
    parser.add_argument("--corner", required=True, help="corner name for the title")
    parser.add_argument("--out", required=True, help="PNG to draw")
    parser.add_argument("--folder", help="work folder (default build/bathtub/CORNER)")
    parser.add_argument("--bits", type=int, default=BITS, help=f"bits recorded (default {BITS})")
    args = parser.parse_args(argv)
    if args.bits < 1000:
        parser.error("--bits must be at least 1000")
    run = Path(args.run)
    folder = Path(args.folder or ROOT / "build" / "bathtub" / args.corner)
    try:
        figures = budget.read_figures(run / "budget" / "budget.figures", BUDGET_NAMES)
        params = run / "char" / "slice_model.params"
        values, _ = characterise.read_params(params)
        path = record(params, folder, int(figures["trim_code"]), args.bits)
        offsets, samples = windows(*read_record(path))
        if len(samples) < args.bits:
            raise BathtubError(f"{len(samples)} bits recorded, {args.bits} asked for")
        samples = samples[:args.bits] + values["sampler_offset_mv"]
        signs, centre = bit_signs(samples, np.abs(offsets) <= BIT_PS / 2)
        keep = np.abs(offsets - offsets[centre]) <= SPAN_PS
        offsets, samples = offsets[keep] - offsets[centre], samples[:, keep]
        centre = int(np.argmin(np.abs(offsets)))
        ber = ber_curve(offsets, samples, signs, figures["output_noise_mvrms"], figures["clock_jitter_ps"])
        left, right = opening(offsets, ber, centre)
    except (BathtubError, budget.BudgetError, characterise.CharacteriseError, lanemeasure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    title = (f"Real-number model at {args.corner}, {AMPLITUDE_MVPPD:g} mVppd, {len(samples)} bits of PRBS7\n"
             f"input noise {figures['input_noise_uvrms']:.0f} uV rms ({figures['output_noise_mvrms']:.1f} mV at the "
             f"sampler input), clock jitter {figures['clock_jitter_ps']:g} ps rms")
    plot(offsets, ber, left, right, title, args.out)
    print("\n".join(lanemeasure.figure_lines([
        ("bathtub_bits", len(samples)), ("bathtub_left_ps", left), ("bathtub_right_ps", right),
        ("bathtub_opening_ps", right - left), ("bathtub_centre_ber", float(ber[centre]))])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
