import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pohtra import centres, depth, wave  # noqa: E402
from pohtra.wave import MeasureError  # noqa: E402

CLOCK = 528e6 / 16
TONE = 0.1
SEARCH_CLOCKS = 456 + 48 + 3

# logic images: the product, and a copy with a short start delay for benches that start settled
PRODUCT = ("pohtra_ctrl.vvp", 660)
SHORT_START = ("pohtra_ctrl_short.vvp", 48)
THERM = " ".join(f"therm{k}" for k in range(31))
# one slice of the biquad's array, its enable the ninth node
SLICE = re.compile(r"^(x[bs])(\d+) ((?:\S+ ){8})(\S+) (vbn vcmfb_bp vcmfb_lp biquad_slice)$")
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|could not find", re.I | re.M)


class BenchError(Exception):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def latch_nodeset(core):
    """Starting values for the comparator's latch and precharged nodes; the latch is bistable while cmp_clk is low.

    Without them the operating point of the extracted core stalls for minutes. Both the schematic's
    and the extracted netlist's names are given, and ngspice ignores the names that are absent.
    """
    # a plain number, because ngspice's .nodeset cannot parse an expanded {vdd}
    levels = {"q": "0", "qb": "1.6", "qi": "1.6", "qbi": "0", "op": "1.6", "on": "1.6"}
    return [f".nodeset v({core}.xcmp{mark}{node})={level}" for mark in (".", "_") for node, level in levels.items()]


def merged_biquad(codes, source=ROOT / "spice/biquad.spice"):
    """The biquad with its parallel slices merged, for a run whose thermometer takes only the given codes.

    The slices of one group are the same circuit on the same nodes, with enables that move together,
    so one instance of m equal to their count leaves every node where it was, and the biquad's 980
    MOSFETs become at most 84. The base slices stay a group of their own, because their enable is
    the supply and not a logic output.
    """
    text = Path(source).read_text()
    groups, lines, shared = {}, [], set()
    inside = False
    for line in text.splitlines():
        inside = line.startswith(".subckt biquad_slice") or (inside and not line.startswith(".ends"))
        # an instance in a subcircuit called with m needs an m of its own, or ngspice takes the
        # inherited m for a parameter the inner subcircuit does not declare
        if inside and line.startswith("x") and " m=" not in line:
            line += " m=1"
        found = SLICE.match(line)
        if not found:
            lines.append(line)
            continue
        kind, index, nodes, enable, tail = found.groups()
        shared.add((nodes, tail))
        key = ("base",) if kind == "xb" else tuple(int(index) < code for code in codes)
        if kind == "xs" and enable != f"therm{index}":
            raise BenchError(f"slice {kind}{index} of {Path(source).name} is enabled by {enable}, not therm{index}")
        if key not in groups:
            groups[key] = [f"{kind}{index}", nodes, enable, tail, 0]
            lines.append(key)
        groups[key][4] += 1
    if sum(group[4] for group in groups.values()) != 35 or len(shared) != 1:
        raise BenchError(f"{Path(source).name} no longer has 35 slices on the same nodes; the merge does not apply")
    merged = [line if isinstance(line, str) else "{} {}{} {} m={}".format(*groups[line]) for line in lines]
    path = folder() / f"biquad_{'_'.join(str(code) for code in codes)}.spice"
    path.write_text("\n".join(merged) + "\n")
    return path


def head(title, codes=None):
    """Top of a channel deck; with codes, the biquad's slices are merged for a run that takes only those."""
    lines = [f"* {title}"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set: run this through signoff")
        lines.append(f'.include "{os.environ[name]}"')
    biquad = merged_biquad(codes) if codes else ROOT / "spice/biquad.spice"
    lines += [f'.include "{biquad}"', f'.include "{ROOT}/spice/pohtra.spice"',
              f'.include "{ROOT}/benches/harness.inc"']
    return lines + latch_nodeset("xdut.xlms")


def run(name, lines):
    deck = folder() / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = folder() / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
    return text


def find_centres(codes):
    """Centre of each code from the phase crossing of vbp over vi, logic held static."""
    lines = head("code centres for the transient")
    lines += ["vsup vdd 0 {vdd}", "vsrcp src_p 0 dc 0.9 ac 0.5", "vsrcn src_n 0 dc 0.9 ac 0.5 180",
              f'.include "{ROOT}/benches/static.inc"', ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let supply = v(vdd)", "setplot const", "let vsup = op1.supply", "alter vnotch dc=$&vsup"]
    for code in codes:
        lines += [f"let k = 0", f"while k < 31",
                  f"  if k < {code}", "    alter vt$&k dc=$&vsup", "  else", "    alter vt$&k dc=0", "  end",
                  "  let k = k + 1", "end",
                  "ac dec 100 3meg 150meg", "let vi = v(xdut.vi_p) - v(xdut.vi_n)",
                  "let vbp = v(xdut.bp_p) - v(xdut.bp_n)", f"wrdata centre_{code:02d}.txt vi vbp",
                  "destroy all", "setplot const"]
    lines += [".endc"]
    run("centres", lines)
    found = [centres.sweep_centre(folder() / f"centre_{code:02d}.txt") for code in codes]
    for code, frequency in zip(codes, found):
        print(f"code {code} centre {frequency / 1e6:.3f} MHz", file=sys.stderr)
    return found


def logic_copy(image):
    """The d_cosim wrapper with the compiled logic linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the design is reached by a short relative link.
    """
    design = ROOT / "build/logic" / image
    if not design.is_file():
        raise BenchError(f"{design} is missing: run make logic")
    link = folder() / "pohtra_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(design)
    text = (ROOT / "benches/ctrl_cosim.inc").read_text()
    if "$ROOT/build/logic/pohtra_ctrl.vvp" not in text:
        raise BenchError("ctrl_cosim.inc no longer names $ROOT/build/logic/pohtra_ctrl.vvp")
    copy = folder() / "ctrl_cosim.inc"
    copy.write_text(text.replace("$ROOT/build/logic/pohtra_ctrl.vvp", "./pohtra_ctrl.vvp"))
    return copy


def logic_lines(segments, reset_at, notch_edges, tone_hz, tone_start=0.0, image=PRODUCT[0], amplitude=TONE):
    """Receiver side: clock, reset, code and notch request, and the tone on the 100 ohm source."""
    # A sine clock has no corners, so it sets no breakpoints. The logic sees it through a threshold
    # bridge, and a pulse clock's four breakpoints a period had tripled the run time.
    lines = [f"vclk clk 0 sin({{vdd/2}} {{vdd/2}} {CLOCK:.6e} 0 0 -90)",
             f"vrst rst_n 0 pwl(0 0 {reset_at:.6e} 0 {reset_at + 1e-9:.6e} {{vdd}})",
             "vcal cal_req 0 dc 0"]

    # code bits, which may change between segments
    for bit in range(5):
        first = "{vdd}" if segments[0][1] >> bit & 1 else "0"
        steps = _steps(segments, bit)
        shape = f"pwl(0 {first} {' '.join(steps)})" if steps else f"dc {first}"
        lines.append(f"vcode{bit} code{bit} 0 {shape}")

    request = ["0 0"]
    level = "0"
    for time in notch_edges:
        new = "{vdd}" if level == "0" else "0"
        request += [f"{time:.6e} {level}", f"{time + 1e-9:.6e} {new}"]
        level = new
    lines.append(f"vreq notch_req 0 pwl({' '.join(request)})")

    lines += [f"xctrl clk rst_n code0 code1 code2 code3 code4 notch_req cal_req cmp_out",
              f"+ {THERM}", "+ trim0 trim1 trim2 trim3 trim4 trim5 trim_half cal_zero int_reset lms_hold notch_on cmp_clk",
              "+ cal_done ctrl_cosim", f'.include "{logic_copy(image)}"']

    half = amplitude / 2
    lines += [f"vsrcp src_p 0 dc 0.9 sin(0.9 {half} {tone_hz:.9e} {tone_start:.6e})",
              f"vsrcn src_n 0 dc 0.9 sin(0.9 {-half} {tone_hz:.9e} {tone_start:.6e})"]
    return lines


def _steps(segments, bit):
    points = []
    for (start, code), (_, previous) in zip(segments[1:], segments[:-1]):
        old = "{vdd}" if previous >> bit & 1 else "0"
        new = "{vdd}" if code >> bit & 1 else "0"
        points += [f"{start:.6e} {old}", f"{start + 1e-9:.6e} {new}"]
    return points


def static_lines(code, tone_hz, tone=TONE):
    """Logic outputs held at the rails in the state after calibration, notch on, loop running."""
    lines = [f"vt{k} therm{k} {'vdd' if k < code else '0'} dc 0" for k in range(31)]
    lines += ["vtr5 trim5 vdd dc 0"] + [f"vtr{k} trim{k} 0 dc 0" for k in range(4, -1, -1)]
    lines += ["vthalf trim_half 0 dc 0", "vcalz cal_zero 0 dc 0", "vreset int_reset 0 dc 0",
              "vhold lms_hold 0 dc 0", "vnotch notch_on vdd dc 0", "vclk cmp_clk 0 dc 0"]
    half = tone / 2
    lines += [f"vsrcp src_p 0 dc 0.9 sin(0.9 {half} {tone_hz:.9e})",
              f"vsrcn src_n 0 dc 0.9 sin(0.9 {-half} {tone_hz:.9e})"]
    return lines


def transient(name, lines, codes, stop, step, ramp, record_from=0.0, divide=1):
    """Run the channel and write its record from record_from on; the logic runs in Icarus through d_cosim.

    codes are those the thermometer takes in the run, in order. The record is resampled to step, and
    ngspice holds its own step to step / divide over the whole run.
    """
    supply = "vsup vdd 0 pwl(0 0 1u {vdd})" if ramp else "vsup vdd 0 {vdd}"
    body = head(f"{name} transient", codes) + [supply] + lines
    cap = step / divide
    body += [".save v(in_p) v(in_n) v(out_p) v(out_n) v(notch_on) v(lms_hold) v(cal_done) v(xdut.vatt_p) v(xdut.vatt_n) v(vdd)",
             ".save " + " ".join(f"v(trim{bit})" for bit in range(6)),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    body += [f"tran {step:.4e} {stop:.6e} {record_from:.6e} {cap:.4e}{' uic' if ramp else ''}", "rusage all", "linearize",
             "let vin = v(in_p) - v(in_n)", "let vout = v(out_p) - v(out_n)", "let vatt = v(xdut.vatt_p) - v(xdut.vatt_n)",
             "let notch_on = v(notch_on)", "let lms_hold = v(lms_hold)", "let cal_done = v(cal_done)",
             "let trim = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)",
             f"wrdata {name}.txt vin vout notch_on lms_hold cal_done vatt trim", ".endc"]
    run(name, body)
    return wave.read(folder() / f"{name}.txt")


def window(record, start, stop, keep):
    """The part of a record between two times, with only the named columns."""
    time = record.scale
    mask = (time >= start) & (time <= stop)
    names = [record.names[0]] + keep
    return wave.Record(record.path, names, {key.lower(): record[key][mask] for key in names})


def settled_depth(record, label, tone):
    """Depth, the settling time in us (None where the loop never holds within 1 dB), vatt's excursion in mV
    and the settled output's third harmonic in dBc."""
    # below 10 MHz the standard 200 ns settled window holds under two periods, so it is widened to three
    result = depth.measure(record, window=max(depth.SETTLED_WINDOW, 3 / tone))
    try:
        settle = depth.settling(record, result, periods=2) * 1e6
    except MeasureError as error:
        print(f"{label}: no settling time, {error}", file=sys.stderr)
        settle = None
    moved = depth.excursion(record, result) * 1e3
    third = depth.harmonic(record, result)
    print(f"{label}: depth {result.depth_db:.2f} dB at {result.frequency / 1e6:.3f} MHz, "
          f"vatt moved {moved:+.1f} mV from {result.start_edge}, third harmonic {third:.1f} dBc", file=sys.stderr)
    return result.depth_db, settle, moved, third


def supply_current():
    """Mean supply current at the top code with the loop settled on a tone at its centre."""
    tone = find_centres([31])[0]
    body = head("supply current at the top code", [31]) + ["vsup vdd 0 {vdd}"] + static_lines(31, tone)
    # the loop settles within 0.6 us, so the mean is taken over the fourth half microsecond
    body += [".save i(vsup) v(out_p) v(out_n)", ".control", f"tran {1 / tone / 24:.4e} 2u",
             "meas tran idd avg i(vsup) from=1.5u to=2u", ".endc"]
    text = run("current", body)
    found = re.search(r"^idd\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError("the supply current was not measured")
    print(f"idd_ma = {-float(found.group(1)) * 1e3:.4f}")


def input_noise():
    """Input-referred noise from .noise, with vatt held at the value the loop settled to on a code 15 tone."""
    tone = find_centres([15])[0]
    body = head("settled vatt for the noise run", [15]) + ["vsup vdd 0 {vdd}"] + static_lines(15, tone)
    body += [".save v(xdut.vatt_p) v(xdut.vatt_n)", ".control", f"tran {1 / tone / 24:.4e} 2.5u",
             "meas tran vatt_p avg v(xdut.vatt_p) from=2u to=2.5u", "meas tran vatt_n avg v(xdut.vatt_n) from=2u to=2.5u",
             ".endc"]
    text = run("settle", body)
    held = {}
    for name in ("vatt_p", "vatt_n"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"{name} was not measured")
        held[name] = float(found.group(1))
    print(f"settled vatt {held['vatt_p'] - held['vatt_n']:.4f} V", file=sys.stderr)

    # the noise run drives the pins from one floating source, and holds vatt where the loop left it
    lines = [line for line in static_lines(15, tone) if not line.startswith(("vsrc", "vnotch"))]
    body = head("input noise", [15]) + ["vsup vdd 0 {vdd}", "vnotch notch_on 0 dc {vdd}"] + lines
    body += ["vcmsrc src_n 0 dc 0.9", "vsig src_p src_n dc 0 ac 1",
             f"vholdp xdut.vatt_p 0 dc {held['vatt_p']:.6f}", f"vholdn xdut.vatt_n 0 dc {held['vatt_n']:.6f}",
             ".options sparse", ".control", "noise v(out_p, out_n) vsig dec 20 1meg 80meg", "setplot noise1",
             "let vn_max_nv = vecmax(inoise_spectrum) * 1e9", "print vn_max_nv",

             # output noise over the gain with the notch disabled, on the same frequencies
             "alter vnotch dc=0", "ac dec 20 1meg 80meg",
             "let through = mag(v(out_p) - v(out_n))",
             "let referred = noise1.onoise_spectrum / through",
             "let vn_output_nv = vecmax(referred) * 1e9", "print vn_output_nv", ".endc"]
    text = run("noise", body)
    for name in ("vn_max_nv", "vn_output_nv"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"{name} was not measured")
        print(f"{name} = {float(found.group(1)):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["notch", "depth_top", "depth_low", "depth_mid", "settled", "current", "noise",
                                          "gated"])
    parser.add_argument("--fine", action="store_true",
                        help="step held to a thirty-second of the tone period, to show what the step costs in depth")
    parser.add_argument("--code", type=int, default=15, choices=range(32), metavar="0..31",
                        help="code of the settled bench, which starts settled like depth_low")
    parser.add_argument("--amplitude", type=float, default=TONE,
                        help="differential peak of the tone in volts, 0.1 in every bench that a row names")
    arguments = parser.parse_args()
    period = 1 / CLOCK

    try:
        if arguments.bench == "current":
            supply_current()
            return 0
        if arguments.bench == "noise":
            input_noise()
            return 0

        # Only the notch bench starts from a supply ramp with the product's start delay. The others
        # start from an operating point with the bias settled, so their logic waits 1.45 us, not 20.
        code = {"notch": 15, "depth_top": 31, "depth_low": 0, "settled": arguments.code, "gated": 15}.get(arguments.bench)
        ramp = arguments.bench == "notch"
        reset_at = 1e-6 if ramp else 0.1e-6
        image, start_clocks = PRODUCT if ramp else SHORT_START
        done = reset_at + (start_clocks + SEARCH_CLOCKS) * period

        # depth_top keeps the tone on through the search, from 1 us before it, at the top code where the
        # tone leaks into the multiplier most. The others start it 1 us before cal_zero falls.
        search = reset_at + (start_clocks - 3) * period
        through = arguments.bench == "depth_top"
        quiet = search - 1e-6 if through else search + 456 * period - 1e-6
        divide = 2 if arguments.fine else 1
        if code is not None:
            tone = find_centres([code])[0]
            edges = [0.05e-6, done + 3e-6]
            if arguments.bench == "gated":
                # one symbol in three: 312.5 ns of request in every 937.5 ns, eight symbols after calibration
                edges = [done + 0.2e-6 + 937.5e-9 * symbol + shift for symbol in range(8) for shift in (0, 312.5e-9)]
            lines = logic_lines([(0, code)], reset_at, edges, tone, quiet, image, arguments.amplitude)
            stop = edges[-1] + 0.3e-6 + 4 / tone
            record = transient(arguments.bench, lines, [code], stop, 1 / tone / 16, ramp, quiet, divide)
            if arguments.bench == "gated":
                result = depth.measure(record, window=max(depth.SETTLED_WINDOW, 3 / tone))
                print(f"gated: depth {result.depth_db:.2f} dB in the last symbol", file=sys.stderr)
                print(f"depth_db = {result.depth_db:.4f}")
                return 0
            value, settle, moved, third = settled_depth(record, arguments.bench, tone)
            print(f"depth_db = {value:.4f}")
            print(f"vatt_excursion_mv = {moved:.4f}")
            print(f"h3_dbc = {third:.4f}")
            # A loop that never settles prints no settling time, so its row fails as not measured.
            if settle is not None:
                print(f"settle_us = {settle:.4f}")
        else:
            low, next_up = find_centres([0, 1])
            tone = (low + next_up) / 2
            # each code holds the notch for 1.8 us, three times the loop's slowest settling
            second = done + 2.4e-6
            edges = [0.05e-6, done + 1.8e-6, second + 0.2e-6, second + 2.0e-6]
            lines = logic_lines([(0, 0), (second, 1)], reset_at, edges, tone, quiet, image, arguments.amplitude)
            stop = edges[-1] + 0.3e-6 + 4 / tone
            record = transient("depth_mid", lines, [0, 1], stop, 1 / tone / 16, ramp, quiet, divide)
            first = window(record, 0, second, ["vin", "vout", "notch_on", "lms_hold", "cal_done", "vatt"])
            last = window(record, second, stop, ["vin", "vout", "notch_on", "lms_hold", "vatt"])
            results = [settled_depth(first, "code 0", tone), settled_depth(last, "code 1", tone)]
            value, _, moved, _ = min(results, key=lambda result: result[0])
            print(f"depth_db = {value:.4f}")
            print(f"vatt_excursion_mv = {moved:.4f}")
    except (BenchError, MeasureError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
