#!/usr/bin/env python3
"""Signal detect on rx_afe: PRBS7 of stepped amplitude through the channel, sd_raw watched for its edges.

The sd bench searches the assert and release amplitudes. A mismatch sample runs at the code that the logic's
trim search finds on it. The offset bench runs the limit check on its own trim through Response.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import prbs, sdsearch, spicerun  # noqa: E402
from benches import deckparts, trim  # noqa: E402
from benches.trim import GMIN_FIRST, NEWTON_FIRST, TRANSIENT_STARTS, run_ngspice, run_started  # noqa: E402
from tools.offset import OffsetError  # noqa: E402

NOMINAL_CODE = 32
# Both the search and the limit check only ask whether sd_raw changes inside each 200-bit segment. At ss_hot
# sample 1, reltol 1e-3 moved the rise by 58 ps and the fall by 5 ps and cut the transient from about 130 to 43
# CPU seconds. The search at 1e-3 found the same amplitudes at the four corners as at 1e-4.
RELTOL = 1e-3
STEP_RAW = "sd_step.raw"

# On ss_hot mismatch samples 4 and 9 the limit transient stopped at 4.92 and 4.52 ns with a time step too small and
# every node NaN, from both starts, at the same instant with KLU or a raised itl4. Held to 5 ps it ran both through
# at about twice the CPU time, so the finer step is a retry after such a stop, not the default.
FINE_STEP_PS = 5


def trim_code(header, netlist, folder, vddl):
    """The code that the logic's search finds on this sample, from a table of operating points."""
    try:
        found = trim.trim(folder, header, netlist, vddl)
    except OffsetError as error:
        sys.exit(f"error: trim search: {error}")
    if found.status != "ok":
        sys.exit(f"error: the trim search failed ({found.status}), edges {found.edges}")
    return found.code


def deck(name, header, netlist, source, code, end_ns, stop, vddl, reltol=None, start=GMIN_FIRST, initial="",
         max_step_ps=None):
    half = vddl / 2
    limit = f" 0 {max_step_ps:g}p" if max_step_ps else ""
    tolerance = f"option reltol={reltol:g}\n" if reltol else ""
    fall = f"""if rise_s < {end_ns - 0.01}e-9
  delete all
  stop when v(sd_raw) < {half}
  resume
end
let fall_s = time[length(time)-1]
let fall_sd = v(sd_raw)[length(time)-1]
echo "fall_s = $&fall_s"
echo "fall_sd = $&fall_sd"
""" if stop == "fall" else ""
    return f"""* signal detect
.include "{header}"
.include "{netlist}"
{deckparts.hierarchy_text(deckparts.AFE)}
{deckparts.bench_parts()}
.include "{source}"

.subckt sync_gate a vdd gnd
xmn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sync_gate

{deckparts.SUPPLIES}

{deckparts.CHANNEL}

* controls
{deckparts.trim_sources(code)}
vloop loop_en 0 {{vddl}}

* clock held at one level, so the samplers load o4 without switching
vckcm ckcm 0 {{0.725*vdd}}
vckp ckgp ckcm 0.3
vckn ckgn ckcm -0.3
rckp ckgp ckp 50
rckn ckgn ckn 50

* slice
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp

* real loads: samplers, synchroniser inputs of the logic
xclk ckp ckn clkp clkn vbn vbnh vcc 0 clk_buf
xsamp o4p o4n clkp clkn rp rn fp fn vbn vcc 0 samplers
xsyhi ofs_hi vdd 0 sync_gate
xsylo ofs_lo vdd 0 sync_gate
xsysd sd_raw vdd 0 sync_gate

* gear, because the trapezoidal rule stops on a time step too small in stage 1's cascode on some mismatch
* samples at ss_hot
.option method=gear
{start}
{initial}

.control
{tolerance}stop when v(sd_raw) > {half}
tran 20p {end_ns:.3f}n{limit}
let rise_s = time[length(time)-1]
let rise_sd = v(sd_raw)[length(time)-1]
echo "rise_s = $&rise_s"
echo "rise_sd = $&rise_sd"
{fall}set wr_singlescale
wrdata {name}.dat v(sig) v(ref) v(sd_raw)
.endc
.end
"""


def step_deck(header, netlist, code, vddl):
    """rx_afe with its loop closed, stepped through the trim codes from 32 to code, each point solved from the one
    before as in the trim search, and the sweep written as an ASCII raw file."""
    trim.bits(code)
    direction = 1 if code >= NOMINAL_CODE else -1
    control = "\n".join([f"alter vloop dc = {vddl}", f"dc vcode {NOMINAL_CODE} {code} {direction}", "set filetype=ascii",
                         f"write {STEP_RAW} all"])
    return trim.afe_deck(header, netlist, vddl, control, start=NEWTON_FIRST)


def final_point(path):
    """Node voltages at the last point of an ASCII raw file of a sweep."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        values_at = lines.index("Values:") + 1
    except (OSError, StopIteration, ValueError, IndexError):
        raise sdsearch.SearchError(f"{path}: not an ASCII raw file of a sweep") from None
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise sdsearch.SearchError(f"{path}: {points} points of {count} variables announced, {len(numbers)} numbers found")

    # the last point alone, as a raw file of one operating point
    single = path.with_name(f"{path.stem}_last.raw")
    header = ["No. Points: 1" if line.startswith("No. Points:") else line for line in lines[:values_at]]
    last = numbers[-(count + 1):]
    single.write_text("\n".join(header + [f" 0\t{last[1]}"] + [f"\t{value}" for value in last[2:]]) + "\n")
    try:
        return spicerun.read_op(single)
    except spicerun.SpiceError as error:
        raise sdsearch.SearchError(str(error)) from None


def edge(text, name, end_ns, rising, half):
    """Time in ns at which the run stopped on this edge, or None when it ran to its end."""
    time_match = re.search(rf"^{name}_s = (\S+)", text, re.M)
    level_match = re.search(rf"^{name}_sd = (\S+)", text, re.M)
    if not (time_match and level_match):
        raise sdsearch.SearchError(f"the run printed no {name} time")
    try:
        time_ns, level = float(time_match[1]) * 1e9, float(level_match[1])
    except ValueError:
        raise sdsearch.SearchError(f"the {name} time or level is not a number") from None
    if not (math.isfinite(time_ns) and math.isfinite(level)):
        raise sdsearch.SearchError(f"the {name} time or level is not finite")
    if time_ns >= end_ns - 0.01:
        return None
    if (level > half) != rising or "condition met" not in text:
        raise sdsearch.SearchError(f"the transient ended at {time_ns:.3f} ns with sd_raw at {level:.3f} V, not on a {name}")
    return time_ns


class Response:
    """Runs each set of segments as one transient of the slice at the given trim code."""

    def __init__(self, header, netlist, folder, code, vddl, reltol=None):
        self.header, self.netlist, self.folder, self.code, self.vddl = header, netlist, Path(folder), code, vddl
        self.reltol = reltol
        self.count = 0
        self.held = None

    def stepped_start(self):
        """.ic cards of every node that the trim sweep solves, stepped from code 32 to this code.

        On an ff_cold mismatch sample at code 43 the transient's own operating point failed every stepping from
        both starts, and so did a separate operating point, while the code sweep solved every code from its
        neighbour. The transient then holds those nodes while it solves the samplers and the rest.
        """
        raw = self.folder / STEP_RAW
        raw.unlink(missing_ok=True)
        try:
            run_ngspice(self.folder, "sd_step", step_deck(self.header, self.netlist, self.code, self.vddl))
        except OffsetError as error:
            raise sdsearch.SearchError(f"code sweep for the start: {error}") from None
        return spicerun.cards(final_point(raw), ".ic", skip=("v-sweep", "code"))

    def transient(self, name, text):
        """Runs text(start, initial, max_step_ps) from both starts, after a time step too small once more at the
        fine step, then once from the stepped start."""
        try:
            return run_started(self.folder, name, lambda start: text(start, "", None), TRANSIENT_STARTS)
        except OffsetError as error:
            failures = [str(error)]
        if re.search(r"timestep too small", failures[0], re.I):
            print(f"retry {name} at a {FINE_STEP_PS} ps step ({spicerun.attempt_note(failures[0])})", file=sys.stderr)
            try:
                return run_ngspice(self.folder, f"{name}_fine", text(GMIN_FIRST, "", FINE_STEP_PS))
            except OffsetError as error:
                failures.append(f"at a {FINE_STEP_PS} ps step: {error}")
        print(f"retry {name} from the code sweep ({spicerun.attempt_note(failures[-1])})", file=sys.stderr)
        if self.held is None:
            self.held = self.stepped_start()
        try:
            return run_ngspice(self.folder, f"{name}_held", text(GMIN_FIRST, self.held, None))
        except OffsetError as error:
            raise sdsearch.SearchError(f"{'; '.join(failures)}; from the code sweep: {error}") from None

    def __call__(self, segments, stop):
        self.count += 1
        name = f"sd{self.count}"
        source = self.folder / f"{name}.inc"
        times, volts = sdsearch.source_corners(segments)
        source.write_text(f"vtiap tiap 0 {prbs.pwl_text(times, volts)}\nvtian tian 0 {prbs.pwl_text(times, volts, scale=-1.0)}\n")
        end_ns = sdsearch.starts_ns(segments)[-1]
        text = self.transient(name, lambda start, initial, step: deck(
            name, self.header, self.netlist, source, self.code, end_ns, stop, self.vddl, self.reltol, start, initial,
            step))

        half = self.vddl / 2
        rise = edge(text, "rise", end_ns, True, half)
        fall = edge(text, "fall", end_ns, False, half) if stop == "fall" and rise is not None else None
        levels = ", ".join(f"{segment.mvppd:g}" for segment in segments)
        print(f"# run {self.count} at code {self.code}, levels {levels} mVppd: rise {rise} ns, fall {fall} ns", file=sys.stderr)
        return sdsearch.Edges(rise, fall)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="trim code for a hand run, in place of the trim search")
    args = parser.parse_args(argv)

    header, netlist = deckparts.environment("SIGNOFF_HEADER"), deckparts.environment("SIGNOFF_NETLIST")
    folder = Path(deckparts.environment("SIGNOFF_DIR"))
    vddl = float(deckparts.environment("SIGNOFF_VDDL"))

    # without mismatch the chain has no offset, and code 32 is the DAC's zero
    if args.code is not None:
        code = args.code
    elif os.environ.get("SIGNOFF_SEED"):
        code = trim_code(header, netlist, folder, vddl)
    else:
        code = NOMINAL_CODE
    if not (isinstance(code, int) and 0 <= code <= 63):
        sys.exit(f"error: trim code {code!r} is not one of 0 to 63")
    print(f"trim_code = {code}")
    response = Response(header, netlist, folder, code, vddl, RELTOL)

    try:
        assert_mvppd, release_mvppd, hysteresis_db = sdsearch.search(response)
    except sdsearch.SearchError as error:
        sys.exit(f"error: {error}")
    print(f"assert_mvppd = {assert_mvppd:g}")
    print(f"deassert_mvppd = {release_mvppd:g}")
    print(f"hysteresis_db = {hysteresis_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
