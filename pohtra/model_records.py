import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from pohtra import depth, model, wave
from pohtra.wave import MeasureError

import tran  # noqa: E402  (on the path through pohtra.model)

ROOT = Path(__file__).resolve().parent.parent
CODE = 15
FREQUENCY_POINTS = 25
AMPLITUDES = (0.005, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.14, 0.2)


def note(text):
    print(text, file=sys.stderr)


def attempt(label, run):
    """A failed run is kept as a row with no depth, and its reason goes to stderr."""
    try:
        return run().depth_db
    except (model.ModelError, MeasureError) as error:
        note(f"{label}: no depth, {error}")
        return math.nan


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [header] + [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row)
                        for row in rows]
    path.write_text("\n".join(lines) + "\n")
    note(f"wrote {path} ({len(rows)} rows)")


def frequency_record(parameters, out):
    """Depth of a 100 mV tone against its frequency, on two neighbouring codes."""
    low, high = parameters.centre(CODE), parameters.centre(CODE + 1)
    tones = np.linspace(low - (high - low), high + (high - low), FREQUENCY_POINTS)
    rows = []
    for code in (CODE, CODE + 1):
        for index, frequency in enumerate(tones):
            value = attempt(f"code {code} at {frequency / 1e6:.3f} MHz", lambda: model.settled_depth(
                parameters, 0.1, frequency=frequency, code=code, folder=tran.folder(), name=f"frequency_{code}_{index}"))
            rows.append((code, float(frequency), value))
    write(out / "depth_frequency.csv", "code,frequency_hz,depth_db", rows)
    middle = (low + high) / 2
    for code in (CODE, CODE + 1):
        found = [row for row in rows if row[0] == code]
        at_middle = np.interp(middle, [row[1] for row in found], [row[2] for row in found])
        note(f"code {code}: centre {parameters.centre(code) / 1e6:.3f} MHz, depth {max(row[2] for row in found):.2f} dB "
             f"at best, {at_middle:.2f} dB midway ({middle / 1e6:.3f} MHz)")


def amplitude_record(parameters, out):
    """Depth against the tone's peak amplitude at the centre of the code."""
    rows = []
    for index, amplitude in enumerate(AMPLITUDES):
        value = attempt(f"{amplitude * 1e3:.0f} mV", lambda: model.settled_depth(
            parameters, amplitude, folder=tran.folder(), name=f"amplitude_{index}"))
        rows.append((amplitude, value))
        note(f"{amplitude * 1e3:.0f} mV: depth {value:.2f} dB")
    write(out / "depth_amplitude.csv", "amplitude_v,depth_db", rows)


def calibration(parameters, out):
    """The logic's calibration through d_cosim with the model and a 100 mV tone present from the start,
    then the notch until it settles."""
    image, start_clocks = tran.SHORT_START
    period = 1 / tran.CLOCK
    reset_at = 0.1e-6
    done = reset_at + (start_clocks + tran.SEARCH_CLOCKS) * period
    frequency = parameters.centre()
    edges = [0.05e-6, done + 3e-6]
    stop = edges[-1] + 0.3e-6 + 4 / frequency

    osdi = model.compile_model(tran.folder())
    top, control = model.model_deck(parameters, osdi, "calibration of the model through the logic")
    lines = top + tran.logic_lines([(0, CODE)], reset_at, edges, frequency, 0.0, image) + control + [
        "set wr_singlescale", "set wr_vecnames",
        f"tran {1 / frequency / model.STEP_FRACTION:.4e} {stop:.6e}", "linearize",
        "let vin = v(in_p) - v(in_n)", "let vout = v(out_p) - v(out_n)", "let vatt = v(xdut.vatt_p) - v(xdut.vatt_n)",
        "let notch_on = v(notch_on)", "let cal_done = v(cal_done)",
        "let trim = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)",
        "wrdata calibration.txt vin vout notch_on cal_done vatt trim", ".endc"]
    model.simulate(tran.folder(), "calibration", lines)
    record = wave.read(tran.folder() / "calibration.txt")
    result = depth.measure(record, window=max(depth.SETTLED_WINDOW, 3 / frequency))
    code = int(round(float(np.interp(result.on_window[1], record.scale, record.real("trim")))))
    bits = [code >> bit & 1 for bit in range(6)]
    reference = [0, 0, 0, 0, 0, 1]
    residual = parameters.offset_mv2 + sum(step * (bit - ref) for step, bit, ref
                                           in zip(parameters.trim_steps_mv2, bits, reference))
    lines = [f"trim code {code:06b} ({code}), cal_done at {result.start * 1e6:.3f} us",
             f"residual loop offset {residual:.3f} mV2 "
             f"(offset {parameters.offset_mv2:.3f} mV2 at 100000 with cal_zero low)",
             f"settled depth {result.depth_db:.2f} dB at {result.frequency / 1e6:.3f} MHz"]
    for line in lines:
        note(line)
    (out / "calibration.txt").write_text("\n".join(lines) + "\n")
    print(f"trim_code = {code}")
    print(f"residual_mv2 = {residual:.4f}")
    print(f"depth_db = {result.depth_db:.4f}")


def source_commit():
    """The commit of the tree that the block runs simulate, and whether it held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        # the files of the other corners are written by this same target meanwhile
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!model/parameters_*.json", ":!model/core_bias_*.json"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def parameters_record(parameters, out):
    """The parameters at the corner, kept in model/ for depth_small's mismatch samples."""
    path = ROOT / "model" / f"parameters_{parameters.corner}.json"
    parameters.save(path, f"made by make model_parameters (pohtra.model_records parameters) at {parameters.corner} "
                          f"on {source_commit()}, block runs at code {CODE}")
    note(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["frequency", "amplitude", "calibration", "parameters"])
    parser.add_argument("--out", default="build/model")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        parameters = model.block_parameters(CODE, CODE + 1, calibration=arguments.record == "calibration",
                                            report=note)
        note(f"parameters at {parameters.corner}:\n{parameters.table()}")
        (out / f"parameters_{arguments.record}.txt").write_text(parameters.table() + "\n")
        {"frequency": frequency_record, "amplitude": amplitude_record, "calibration": calibration,
         "parameters": parameters_record}[arguments.record](parameters, out)
    except (model.ModelError, tran.BenchError, MeasureError) as error:
        note(f"{arguments.record}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
