#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import deckparts  # noqa: E402
import integrator  # noqa: E402
import logic  # noqa: E402
import model_eye  # noqa: E402
import noise  # noqa: E402
from tools import lanemeasure, prbs, spicerun  # noqa: E402


# run length: 2 ns of lead-in, then the bits
BITS = 280
SETTLE_NS = 9.0
STOP_NS = prbs.LEAD_IN * 1e9 + BITS * 0.1
# rst_n rises between two falling ck25 edges, and the tree's first word holds the samples of the third to the
# tenth falling edge after it. Its crossing at 3.265 ns lies 135 to 145 ps from the nearest falling ck25 edge at
# every corner (those edges fall at 3.004 ns at ff_cold to 3.125 ns at ss_hot and 400 ps later); at 3.225 ns it
# came 97 ps after ss_hot's edge, inside the measurement's 100 ps guard.
RESET_RELEASE_NS = 3.24
RELEASE_ON = "falling"
RELEASE_EDGES = 3
OP_RAW = "lane_op.raw"
INTEGRATOR = ["xafe.ctlp", "xafe.ctln"]
# the kit's cap_cmim holds its charge behind 55 mohm on an inner node of its own
INTEGRATOR_CHARGE = "xafe.xofs.xcint.1"
# the integrator slews at about 0.7 mV/ns, so a state that moves by more than this in its first 0.1 ns was not set
INTEGRATOR_TOLERANCE_MV = 0.5
INTEGRATOR_HOLD_NS = 0.1

# converter 0 carries bit 4k (demux_b's b output), then 4k+1 (demux_a's b), 4k+2 (demux_b's a), 4k+3 (demux_a's a)
STREAM_ORDER = ["dd0", "dd1", "dd2", "dd3"]
# the trees sample on the falling edge of ck25, half a 2.5 GHz period after the data change
STREAM_OFFSET_PS = 200.0
EYE = ["o4p", "o4n"]
STAGE2 = ["s2p", "s2n"]
PAD = ["padp", "padn"]
CLOCK_PAD = ["ckp", "ckn"]
# each sampler's master latch decides where its track emitter rises through its hold emitter, sampler_r just
# after the clock's rising edge and sampler_f just after its falling edge
DECISION = ["xcml.xsamp.xmr.et", "xcml.xsamp.xmr.eh"]
DECISION_FALLING = ["xcml.xsamp.xmf.et", "xcml.xsamp.xmf.eh"]
LATCH_CLOCK = ["xcml.clkp", "xcml.clkn"]
# the logic's capture flops, 150 um of route on each word bit and 300 um to its clock root, on their own supply
WORD_LOADS = "\n".join([
    "vvrtl vrtl 0 {vddl}",
    *(f"xcap{bit} qr{bit} qb{bit} ckr q{bit} vrtl vrtl 0 sg13g2_dfrbp_1\ncwq{bit} q{bit} 0 15f" for bit in range(8)),
    "cwck ck312 0 30f",
    "xroot ckr ck312 vrtl 0 sg13g2_buf_8",
    "* the clock tree below the root buffer, 32 flops and their wiring",
    "ctree ckr 0 150f",
])
MODEL_VIN_MVPPD = 25.0
PROBES = [*STREAM_ORDER, "ck25", *(f"q{index}" for index in range(8)), "ck312", "rst_n", *EYE, *STAGE2, *PAD,
          *CLOCK_PAD, *DECISION, *DECISION_FALLING, *LATCH_CLOCK, *INTEGRATOR]


def deck(header, netlist, source, code, phase_ps, control):
    return f"""* lane
.include "{header}"
.include "{netlist}"
{deckparts.hierarchy_text(deckparts.SLICE)}
{deckparts.bench_parts()}
.include "{source}"

{deckparts.SUPPLIES}
vvddt vddt 0 {{vddl}}
vvddq vddq 0 {{vddl}}

{deckparts.CHANNEL}

* controls, trim code from the logic on the model
{deckparts.trim_sources(code)}
vloop loop_en 0 {{vddl}}
vrst rst_n 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {{vddl}})

* 5 GHz clock, 50 ohm a side, common mode at the clock termination's tap, phase from the model's eye centre
vckcm ckcm 0 {{0.725*vdd}}
vckp ckgp ckcm pulse(-0.3 0.3 {phase_ps:.2f}p 33p 33p 67p 200p)
vckn ckgn ckcm pulse(0.3 -0.3 {phase_ps:.2f}p 33p 33p 67p 200p)
rckp ckgp ckp 50
rckn ckgn ckn 50

* slice
xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser
xcmos bbp bbn abp abn bap ban aap aan c2op c2on rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt vddq 0 cmos_deser

* capture of the word
{WORD_LOADS}

* a dynamic node of the tree's latches has no DC path while its gate is off, and a node between two off
* devices of a stack floats, so the operating point needs rshunt. It is 1 Gohm (at most 2.6 nA a node),
* because with 1 Tohm the operating point at ss_hot failed from the first start and the transient stalled
* at 90 ps, at a corner that moved with unrelated netlist changes. Plain Newton iterations from zero can overflow an
* HBT's self-heating node, so the operating point goes straight to gmin stepping from a nodeset near the
* bias core's own solution. Plain trapezoidal integration, and gear too, stall at 69 ps at ss_hot
* (timestep too small), so the trapezoidal rule is damped slightly
.option rshunt=1e9 noopiter method=trap xmu=0.49
.nodeset v(iref)=1.05 v(xafe.xchain.xbias.qbase)=0.8 v(xafe.xchain.xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05
{control}
.end
"""


def op_control():
    return f""".control
op
set filetype=ascii
write {OP_RAW} all
.endc"""


def initial_cards(voltages, integrator_mv):
    # The transient starts from the dark operating point that lane_op solved: every named node is held at its
    # value while the transient's own operating point is found (at ss_hot that one failed every stepping from
    # the bias core's nodeset alone), and released at t=0.
    # The integrator starts from the model's with-data state instead (DR-11). ctlp and the capacitor's inner node
    # are set that far above ctln, and ctln keeps its dark value, because it is a resistive reference that data
    # do not move and that would relax back from any other value within the run.
    positive, negative = INTEGRATOR
    missing = [name for name in (*INTEGRATOR, INTEGRATOR_CHARGE) if name not in voltages]
    if missing:
        raise spicerun.SpiceError(f"{OP_RAW}: no {missing[0]}")
    start = voltages[negative] + integrator_mv * 1e-3
    return spicerun.cards({**voltages, positive: start, INTEGRATOR_CHARGE: start}, ".ic")


def lane_control(initial, probes):
    return f"""{initial}

* KLU and reltol 1e-3 for the transient alone, whose start is held by the .ic cards. On the first 6 ns at tt they
* cut 478 to 284 s and moved o4 by at most 11 mV on its edges, and KLU alone moved nothing
.option klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=7
option reltol=1e-3
tran 1p {STOP_NS:.3f}n 0 4p
wrdata lane.dat {probes}
.endc"""


# A start that suits one corner can fail at another, so a deck whose operating point fails runs once more from
# plain Newton iterations with raised limits. A run that fails from both starts fails the lane.
STARTS = [".option rshunt=1e9 noopiter method=trap xmu=0.49",
          ".option rshunt=1e9 itl1=5000 itl6=500 method=trap xmu=0.49"]


def ngspice(folder, name, text):
    """Run a deck from the starts in turn; returns the number of starts it took."""
    try:
        return spicerun.run_counted(folder, name, lambda start: text.replace(STARTS[0], start), STARTS,
                                    report=lambda line: print(line, file=sys.stderr))[1]
    except spicerun.SpiceError as error:
        sys.exit(f"error: ngspice {error}")


def model_side(folder, header, netlist, amplitude, deser=True):
    try:
        params = characterise.characterise(folder / "char", header, netlist, os.environ, vin_mvppd=amplitude,
                                           deser=deser)
        bringup = logic.bringup(params, folder / "logic")
        latency = logic.latency_test(folder / "latency")
        eye = model_eye.model_eye(params, folder / "model", amplitude, bringup.code)
    except (characterise.CharacteriseError, logic.BenchError, model_eye.ModelError, lanemeasure.MeasureError) as error:
        sys.exit(f"error: {error}")
    figures = {
        "trim_code": bringup.code,
        "model_integrator_mv": bringup.integrator_mv,
        "clock_phase_ps": eye.clock_phase_ps,
        "model_eye_mv": eye.eye_height_mv,
        "model_stage2_eye_mv": eye.eye_height_s2_mv,
        "model_data_delay_ps": eye.data_delay_ps,
        "model_clock_delay_ps": eye.clock_delay_ps,
        "model_sampling_ps": eye.decision_delay_ps,
        "model_eye_left_ps": eye.eye_left_ps,
        "model_eye_right_ps": eye.eye_right_ps,
        "rtl_latency_ns": latency["rtl_latency_ns"],
    }
    print("\n".join(lanemeasure.figure_lines(figures.items())), flush=True)
    return bringup, eye, latency["rtl_latency_ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/lane.py")
    parser.add_argument("--model-only", action="store_true", help="stop after the model and the logic")
    args = parser.parse_args(argv)

    header, netlist = deckparts.environment("SIGNOFF_HEADER"), deckparts.environment("SIGNOFF_NETLIST")
    folder = Path(deckparts.environment("SIGNOFF_DIR")).resolve()
    amplitude = float(os.environ.get("SIGNOFF_VIN_MVPPD") or MODEL_VIN_MVPPD) if args.model_only else \
        float(deckparts.environment("SIGNOFF_VIN_MVPPD"))
    vddl = float(deckparts.environment("SIGNOFF_VDDL"))

    # the model bench's rows need no word timing, so it leaves out the deserializer deck, half its time
    bringup, eye, rtl_latency_ns = model_side(folder, header, netlist, amplitude, deser=not args.model_only)
    if args.model_only:
        return noise.budget_side(folder / "budget", header, netlist, folder / "char" / "slice_model.params", bringup.code)

    source = folder / "tia.inc"
    prbs.write_nrz_source(source, BITS, amplitude)
    probes = " ".join(f"v({name})" for name in PROBES) + " i(vvcc) i(vvdd) i(vvddt) i(vvddq)"
    (folder / OP_RAW).unlink(missing_ok=True)
    op_starts = ngspice(folder, "lane_op", deck(header, netlist, source, bringup.code, eye.clock_phase_ps,
                                                op_control()))
    try:
        initial = initial_cards(spicerun.read_op(folder / OP_RAW), bringup.integrator_mv)
    except spicerun.SpiceError as error:
        sys.exit(f"error: lane_op: {error}")
    lane_starts = ngspice(folder, "lane", deck(header, netlist, source, bringup.code, eye.clock_phase_ps,
                                               lane_control(initial, probes)))
    print(f"starts_used = {max(op_starts, lane_starts)}", flush=True)
    try:
        start_mv = lanemeasure.integrator_start(lanemeasure.read_table(folder / "lane.dat"), INTEGRATOR,
                                                bringup.integrator_mv, INTEGRATOR_TOLERANCE_MV, INTEGRATOR_HOLD_NS)
    except lanemeasure.MeasureError as error:
        sys.exit(f"error: {error}")
    print(f"integrator_start_mv = {start_mv:.3f}", flush=True)

    # the model's with-data state that the lane starts from, against the transistors' own equilibrium
    try:
        transistor_mv = integrator.equilibrium(folder / "integrator", header, netlist, vddl, bringup.code,
                                               amplitude, model_mv=bringup.integrator_mv)
        percent = integrator.error_pct(bringup.integrator_mv, transistor_mv)
    except integrator.IntegratorError as error:
        sys.exit(f"error: integrator: {error}")
    print("\n".join(lanemeasure.figure_lines([("integrator_equilibrium_mv", transistor_mv),
                                               ("integrator_error_pct", percent)])), flush=True)

    # the tree loads' supply vddq stays out of the energy, because tree 0 counted four times already holds it
    arguments = [
        "--data", str(folder / "lane.dat"), "--order", ",".join(STREAM_ORDER), "--vdd", str(vddl),
        "--settle-ns", str(SETTLE_NS), "--offset-ps", str(STREAM_OFFSET_PS),
        "--supply", f"i(vvcc):{deckparts.environment('SIGNOFF_VDD')}", "--supply", f"i(vvdd):{vddl}",
        "--tree-supply", f"i(vvddt):{vddl}",
        "--eye", ",".join(EYE), "--eye-clock", ",".join(DECISION), "--eye-clock-falling", ",".join(DECISION_FALLING),
        "--reset", "rst_n", "--release-on", RELEASE_ON, "--release-edges", str(RELEASE_EDGES),
        "--pad", ",".join(PAD), "--clock-pad", ",".join(CLOCK_PAD), "--clock-delay-to", ",".join(LATCH_CLOCK),
        "--stage2", ",".join(STAGE2),
        "--rtl-latency-ns", f"{rtl_latency_ns}",
        "--model-eye-mv", f"{eye.eye_height_mv}", "--model-stage2-eye-mv", f"{eye.eye_height_s2_mv}",
        "--model-data-delay-ps", f"{eye.data_delay_ps}", "--model-clock-delay-ps", f"{eye.clock_delay_ps}",
        "--model-sampling-ps", f"{eye.decision_delay_ps}",
    ]
    return lanemeasure.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
