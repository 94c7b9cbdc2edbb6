import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pohtra import model  # noqa: E402
from pohtra.wave import MeasureError  # noqa: E402
from tran import SEARCH_CLOCKS, BenchError, folder, latch_nodeset, logic_copy, run  # noqa: E402

CLOCK = 528e6 / 16
TONE_HZ = 20e6
TONE = 0.02
WEAK_TONE = 0.02
C_INT = 0.33e-12
SETTLE = 50e-9
WINDOW = 300e-9
SPANS = (30e-9, 100e-9, WINDOW)
LINEAR = 0.4
HIGH = "{vdd}"
CORE_START = ("pohtra_ctrl_core.vvp", 16)
CAL_CLOCKS = CORE_START[1] + SEARCH_CLOCKS
CONTROLS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_half", "cal_zero", "int_reset",
            "lms_hold", "cmp_clk")


def head(title):
    lines = [title]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set: run this through signoff")
        lines.append(f'.include "{os.environ[name]}"')
    return lines + latch_nodeset("xdut")


def bias_file(corner):
    return ROOT / "model" / f"core_bias_{corner}.json"


def bias_lines(pins):
    """The core's bias: bias_gm at the corner, or with pins, sources at the levels bias_gm gives there."""
    if pins is None:
        return ["xbias vdd 0 vbn vcm vatt_cm ibias isum bias_gm",
                "xdsum isum isum 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    return [f"iibias vdd ibias dc {pins['ibias_a']:.6e}", f"vvcm vcm 0 dc {pins['vcm_v']:.6f}",
            f"vvatt_cm vatt_cm 0 dc {pins['vatt_cm_v']:.6f}"]


def core(pins=None):
    """lms_core biased as bias_lines says, with the source impedances of the channel.

    Every deck of one sample must list the same kit devices in the same order, because the mismatch
    draws follow the order of the instances.
    """
    return [
        "vsup vdd 0 {vdd}",
    ] + bias_lines(pins) + [
        "",
        "* bp from the biquad, out from the summer",
        f"bbp_p bps_p 0 v = v(vcm) + 0.5*v(ab)*sin(2*pi*{TONE_HZ:.6e}*time)",
        f"bbp_n bps_n 0 v = v(vcm) - 0.5*v(ab)*sin(2*pi*{TONE_HZ:.6e}*time)",
        "rbp_p bps_p bp_p 2k",
        "rbp_n bps_n bp_n 2k",
        f"bout_p outs_p 0 v = {{vdd}} - 0.4 + 0.5*v(ao)*sin(2*pi*{TONE_HZ:.6e}*time)",
        f"bout_n outs_n 0 v = {{vdd}} - 0.4 - 0.5*v(ao)*sin(2*pi*{TONE_HZ:.6e}*time)",
        "rout_p outs_p out_p 330",
        "rout_n outs_n out_n 330",
        "xcl_p out_p 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
        "xcl_n out_n 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
        "",
        "xdut vdd 0 ibias bp_p bp_n out_p out_n vatt_p vatt_n vatt_cm " + " ".join(CONTROLS) + " cmp_out lms_core",
    ]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def step(level_before, level_after, time):
    return [(time, level_before), (time + 0.2e-9, level_after)]


def linear(name, values):
    for value in values:
        if abs(value) > LINEAR:
            raise BenchError(f"{name}: vatt reached {value * 1e3:.0f} mV, outside the linear range of the integrator")


def gain(pins):
    """Conversion gain in uA/V2 from the slopes of vatt with the product positive, then negative."""
    release = 450e-9
    start = release + SETTLE
    stop = start + WINDOW
    flip = stop + 100e-9
    release_2 = flip + 450e-9
    start_2 = release_2 + SETTLE
    stop_2 = start_2 + WINDOW
    reset = step(0, HIGH, 0) + step(HIGH, 0, release) + step(0, HIGH, flip) + step(HIGH, 0, release_2)

    # the out tone flips its sign at a zero crossing
    lines = head("lms_core conversion gain") + core(pins) + [
        f"vab ab 0 dc {TONE}",
        f"vao ao 0 {pwl(step(TONE, -TONE, flip))}",
        f"vreset int_reset 0 {pwl(reset)}",
        "vhold lms_hold 0 dc 0", "vcalz cal_zero 0 dc 0", "vhalf trim_half 0 dc 0", "vclk cmp_clk 0 dc 0",
        "vtr5 trim5 vdd dc 0", "vtr4 trim4 0 dc 0", "vtr3 trim3 0 dc 0", "vtr2 trim2 0 dc 0", "vtr1 trim1 0 dc 0",
        "vtr0 trim0 0 dc 0",
        ".save v(vatt_p) v(vatt_n) v(bp_p) v(bp_n) v(out_p) v(out_n)",
        ".control",
        # the window holds whole tone periods, so the rms is exact at sixteen steps a period
        f"tran 0.5n {stop_2 + 10e-9:.6e} 0 {1 / TONE_HZ / 16:.4e}",
        "let vd = v(vatt_p) - v(vatt_n)", "let vbp = v(bp_p) - v(bp_n)", "let vout = v(out_p) - v(out_n)",
        f"meas tran rms_bp rms vbp from={start:.6e} to={stop:.6e}",
        f"meas tran rms_out rms vout from={start:.6e} to={stop:.6e}",
        f"meas tran pos_start find vd at={start:.6e}",
        f"meas tran pos_stop find vd at={stop:.6e}",
        f"meas tran neg_start find vd at={start_2:.6e}",
        f"meas tran neg_stop find vd at={stop_2:.6e}",
        ".endc",
    ]
    found = model.values(run("gain", lines), ["rms_bp", "rms_out", "pos_start", "pos_stop", "neg_start", "neg_stop"])
    linear("gain", [found["pos_stop"], found["neg_stop"]])
    amplitudes = {name: found[f"rms_{name}"] * np.sqrt(2) for name in ("bp", "out")}
    product = amplitudes["bp"] * amplitudes["out"] / 2
    positive = (found["pos_stop"] - found["pos_start"]) / WINDOW
    negative = (found["neg_stop"] - found["neg_start"]) / WINDOW
    value = 1e6 * C_INT * (positive - negative) / 2 / product
    print(f"gain: amplitudes {amplitudes['bp'] * 1e3:.2f} and {amplitudes['out'] * 1e3:.2f} mV, "
          f"slopes {positive * 1e-6:.4f} and {negative * 1e-6:.4f} V/us", file=sys.stderr)
    if value <= 0:
        raise BenchError(f"the conversion gain came out {value:.1f} uA/V2")
    return value


def offset_current(name, code, pins):
    """Integrator current in A with the multiplier inputs shorted by cal_zero, from a reset integrator."""
    release = 1e-6
    start = release + SETTLE
    stop = start + WINDOW
    bits = [f"vtr{bit} trim{bit} 0 {pwl(step(HIGH if bit == 5 else 0, HIGH if code >> bit & 1 else 0, 10e-9))}"
            for bit in range(5, -1, -1)]
    lines = head(f"lms_core offset at trim {code:06b}") + core(pins) + [
        "vab ab 0 dc 0", "vao ao 0 dc 0",
        f"vreset int_reset 0 {pwl(step(0, HIGH, 0) + step(HIGH, 0, release))}",
        "vhold lms_hold 0 dc 0", "vhalf trim_half 0 dc 0", "vclk cmp_clk 0 dc 0",

        # The operating point is solved at trim 100000 with cal_zero low, and both move 10 ns later.
        # An operating point with the input switches closed or other trim bits set makes the transient
        # about fifty times slower, for the same figure.
        f"vcalz cal_zero 0 {pwl(step(0, HIGH, 10e-9))}",
    ] + bits + [
        ".save v(vatt_p) v(vatt_n)",
        ".control",
        # no tone here, so the step is left to the error control up to 10 ns
        f"tran 0.5n {stop + 10e-9:.6e} 0 10n",
        "let vd = v(vatt_p) - v(vatt_n)",
        f"meas tran drift_start find vd at={start:.6e}",
    ] + [f"meas tran drift_{index} find vd at={start + span:.6e}" for index, span in enumerate(SPANS)] + [
        ".endc",
    ]
    found = model.values(run(name, lines), ["drift_start"] + [f"drift_{index}" for index in range(len(SPANS))])

    # A large offset, such as a trim of the wrong sign leaves, takes vatt out of the integrator's
    # linear range within the full window, so the longest window that stays inside it is used.
    inside = [(span, found[f"drift_{index}"]) for index, span in enumerate(SPANS)
              if abs(found[f"drift_{index}"]) <= LINEAR]
    if not inside:
        linear(name, [found[f"drift_{index}"] for index in range(len(SPANS))])
    span, end = max(inside)
    print(f"{name}: vatt {found['drift_start'] * 1e3:.2f} to {end * 1e3:.2f} mV in {span * 1e9:.0f} ns",
          file=sys.stderr)
    return C_INT * (end - found["drift_start"]) / span


def calibrate(pins):
    """The logic's own calibration through d_cosim, from the release of rst_n; returns the final trim code."""
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD is not set: run this through signoff")
    supply = float(os.environ["SIGNOFF_VDD"])
    period = 1 / CLOCK
    reset_at = 0.1e-6
    read = reset_at + (CAL_CLOCKS + 4) * period
    stop = read + period
    therm = " ".join(f"therm{k}" for k in range(31))
    lines = head("lms_core calibration by the logic") + core(pins) + [
        "vab ab 0 dc 0", "vao ao 0 dc 0",
        f"vclk clk 0 sin({{vdd/2}} {{vdd/2}} {CLOCK:.6e} 0 0 -90)",
        f"vrst rst_n 0 pwl(0 0 {reset_at:.6e} 0 {reset_at + 1e-9:.6e} {{vdd}})",
        "vreq notch_req 0 dc 0", "vcal cal_req 0 dc 0",
    ] + [f"vcode{bit} code{bit} 0 dc 0" for bit in range(5)] + [
        "xctrl clk rst_n code0 code1 code2 code3 code4 notch_req cal_req cmp_out",
        f"+ {therm}",
        "+ trim0 trim1 trim2 trim3 trim4 trim5 trim_half cal_zero int_reset lms_hold notch_on cmp_clk cal_done ctrl_cosim",
        f'.include "{logic_copy(CORE_START[0])}"',
        ".save v(cal_done) " + " ".join(f"v(trim{bit})" for bit in range(6)),
        ".control",
        # no tone here, so the step is left to the error control up to 10 ns
        f"tran 2n {stop:.6e} 0 10n",
        f"meas tran done_at when v(cal_done)={supply / 2:.4f} rise=1",
        f"meas tran done_level find v(cal_done) at={read:.6e}",
    ] + [f"meas tran bit{bit} find v(trim{bit}) at={read:.6e}" for bit in range(6)] + [".endc"]
    names = ["done_at", "done_level"] + [f"bit{bit}" for bit in range(6)]
    found = model.values(run("calibration", lines), names)
    if found["done_level"] < supply / 2:
        raise BenchError("cal_done is low at the end of the calibration run")
    code = 0
    for bit in range(6):
        level = found[f"bit{bit}"]
        if 0.1 * supply < level < 0.9 * supply:
            raise BenchError(f"trim{bit} sits at {level:.3f} V at the end")
        code |= (level > supply / 2) << bit
    clocks = (found["done_at"] - reset_at) / period
    if abs(clocks - CAL_CLOCKS) > 4:
        raise BenchError(f"cal_done rose {clocks:.1f} clocks after the release of rst_n, not {CAL_CLOCKS}")
    print(f"calibration: cal_done {clocks:.1f} clocks after the release of rst_n, trim {code:06b}", file=sys.stderr)
    return code


def weak_tone(conversion, residual):
    """Settled depth of the model for a 20 mV tone, with this sample's gain and residual offset.

    The rest of the model's parameters come from block runs at the corner, kept in model/ by make
    model_parameters, because repeating them for every sample would cost about 1.5 processor-minutes
    a sample. They hold the biquad and the summer, which set the loop's gain but not its offset.
    """
    path = ROOT / "model" / f"parameters_{corner()}.json"
    parameters = model.Parameters.load(path).with_sample(conversion, residual)
    settled = model.settled_depth(parameters, WEAK_TONE, folder=folder(), name="weak_tone")
    print(f"weak tone: model depth {settled.depth_db:.2f} dB with {residual:.2f} mV2 left, "
          f"vatt moved {settled.excursion_v * 1e3:+.1f} mV (parameters from {path.name})", file=sys.stderr)
    return settled.depth_db


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("SIGNOFF_CORNER is not set: run this through signoff")
    return name


def write_bias():
    """The levels bias_gm hands the drawn core at the corner, kept in model/ for the core's own bench."""
    from pohtra.model_records import source_commit

    lines = head("bias_gm into lms_core") + [line.replace(" ibias ", " ibias_gm ") if line.startswith("xbias") else line
                                             for line in core()] + [
        "vmeas ibias_gm ibias dc 0",
        "vab ab 0 dc 0", "vao ao 0 dc 0", "vreset int_reset 0 dc {vdd}", "vhold lms_hold 0 dc 0",
        "vcalz cal_zero 0 dc 0", "vhalf trim_half 0 dc 0", "vclk cmp_clk 0 dc 0", "vtr5 trim5 vdd dc 0",
    ] + [f"vtr{bit} trim{bit} 0 dc 0" for bit in range(4, -1, -1)] + [
        ".control", "op", "print i(vmeas) v(vcm) v(vatt_cm)", ".endc"]
    text = run("core_bias", lines)
    found = {}
    for key, name in (("ibias_a", r"i\(vmeas\)"), ("vcm_v", r"v\(vcm\)"), ("vatt_cm_v", r"v\(vatt_cm\)")):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"{name} was not printed by the bias run")
        found[key] = float(match.group(1))
    levels = {"made_by": f"made by make core_bias (benches/depth_small.py --write-bias) at {corner()} "
                         f"on {source_commit()}, bias_gm's schematic into the extracted core",
              "corner": corner()} | found
    path = bias_file(corner())
    path.write_text(json.dumps(levels, indent=1) + "\n")
    print(f"core bias: wrote {path}", file=sys.stderr)
    print(f"ibias_ua = {found['ibias_a'] * 1e6:.4f}")
    print(f"vcm_v = {found['vcm_v']:.4f}")
    print(f"vatt_cm_v = {found['vatt_cm_v']:.4f}")


def read_bias():
    path = bias_file(corner())
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make core_bias")
    levels = json.loads(path.read_text())
    if levels.get("corner") != corner():
        raise BenchError(f"{path} holds the levels of {levels.get('corner')}, not of {corner()}")
    return levels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bias", choices=["bias_gm", "pins"], default="bias_gm",
                        help="bias the core from bias_gm, or from sources at the levels in model/core_bias_CORNER.json")
    parser.add_argument("--write-bias", action="store_true", help="write the levels bias_gm gives the core, and stop")
    arguments = parser.parse_args()
    try:
        if arguments.write_bias:
            write_bias()
            return 0
        pins = read_bias() if arguments.bias == "pins" else None
        conversion = gain(pins)
        before = offset_current("offset_before", 0b100000, pins)
        code = calibrate(pins)
        after = offset_current("offset_after", code, pins)
        residual = 1e12 * after / conversion
        weak = weak_tone(conversion, residual)
    except (BenchError, model.ModelError, MeasureError) as error:
        print(f"depth_small: {error}", file=sys.stderr)
        return 1

    print(f"gain_ua_v2 = {conversion:.4f}")
    print(f"offset_before_mv2 = {1e12 * before / conversion:.4f}")
    print(f"trim_code = {code}")
    print(f"offset_after_mv2 = {residual:.4f}")
    print(f"depth_db = {weak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
