import argparse
import math
import sys
from pathlib import Path

import numpy as np

from pohtra import centres, depth, startup, wave
from pohtra.wave import MeasureError


def files_in(folder, names):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    paths = []
    for name in names:
        if any(mark in name for mark in "*?["):
            found = sorted(folder.glob(name))
            if not found:
                raise MeasureError(f"{folder}: nothing matches {name}")
            paths.extend(found)
        else:
            paths.append(folder / name)
    return paths


def note(text):
    print(text, file=sys.stderr)


def run_depth(arguments):
    names = depth.Names(arguments.input, arguments.output, arguments.enable, arguments.calibrated)
    results = []
    for path in files_in(arguments.folder, arguments.files):
        record = wave.read(path)
        result = depth.measure(record, names, arguments.window)
        settle = None if arguments.no_settle else depth.settling(record, result, names, arguments.periods)
        text = f"{path.name}: depth {result.depth_db:.2f} dB at {result.frequency / 1e6:.3f} MHz"
        if settle is not None:
            text += f", settled {settle * 1e6:.3f} us after {result.start_edge} rose"
        note(text)
        results.append((result, settle, record))

    worst = min(results, key=lambda item: item[0].depth_db)
    if arguments.plot:
        from pohtra import spectrum

        spectrum.plot(worst[2], worst[0], arguments.plot, arguments.output)

    figures = {"depth_db": worst[0].depth_db}
    if not arguments.no_settle:
        figures["settle_us"] = max(settle for _, settle, _ in results) * 1e6
    return figures


def run_centres(arguments):
    found = []
    for code, path in enumerate(centres.code_files(arguments.folder, arguments.codes)):
        found.append(centres.sweep_centre(path, arguments.input, arguments.output))
        note(f"{path.name}: code {code} centre {found[-1] / 1e6:.4f} MHz")
    figures = centres.summary(found)
    figures.update(centres.margins(figures, arguments.lowest, arguments.highest, arguments.gap))
    return figures


def run_startup(arguments):
    results = []
    for entry in arguments.files:
        # a record may name its own start time, as FILE@SECONDS
        name, _, own_start = entry.partition("@")
        start = float(own_start) if own_start else arguments.start
        for path in files_in(arguments.folder, [name]):
            results.append(startup_record(arguments, path, start))
    settle, slowest = max(results)
    note(f"slowest: {slowest}")
    return {"settle_us": settle * 1e6}


def startup_record(arguments, path, start):
    """The slowest line of one record, as (settling time, label)."""
    record = wave.read(path)
    try:
        return startup_lines(arguments, record, path, start)
    except startup.Unsettled as error:
        # The bias did not settle within the record, so its settling time is longer than the record
        # after start; that bound is printed, so the row fails with a figure.
        note(f"{error}; not settled within the record")
        origin = record.scale[0] if start is None else start
        return record.scale[-1] - origin + float(np.diff(record.scale).max()), f"{path.name}, not settled"


def startup_lines(arguments, record, path, start):
    for name, level in (pair.split("=", 1) if "=" in pair else (pair, None) for pair in arguments.low):
        if level is None:
            raise MeasureError(f"--low {name} needs a level, as NAME=VOLTS")
        value = startup.ends_low(record.scale, record.real(name), float(level), arguments.tail,
                                 f"{path.name} {name}")
        note(f"{path.name} {name}: ends at {value:.4g}")
    settled = []
    for pair in arguments.column:
        column, _, reference = pair.partition(":")
        label = f"{path.name} {column}"
        final = None
        if reference:
            # the operating point, written into the record as a constant column
            final = float(np.mean(record.real(reference)))
        settle = startup.settling(
            record.scale, record.real(column), start, arguments.tail, arguments.band, label, final)
        note(f"{label}: settled {settle * 1e6:.3f} us" + (f" to {final:.4g}" if reference else ""))
        settled.append((settle, label))
    return max(settled)


def parser():
    main = argparse.ArgumentParser(prog="python3 -m pohtra.post")
    kinds = main.add_subparsers(dest="kind", required=True)

    tran = kinds.add_parser("depth", help="notch depth and LMS settling from transient records")
    tran.add_argument("folder")
    tran.add_argument("files", nargs="*", default=["tran.txt"])
    tran.add_argument("--input", default="vin")
    tran.add_argument("--output", default="vout")
    tran.add_argument("--enable", default="notch_on")
    tran.add_argument("--calibrated", default="cal_done")
    tran.add_argument("--window", type=float, default=depth.SETTLED_WINDOW, help="settled window in s")
    tran.add_argument("--periods", type=int, default=1, help="tone periods in the envelope window")
    tran.add_argument("--no-settle", action="store_true", help="print the depth alone")
    tran.add_argument("--plot", help="PNG of the output spectrum of the lowest depth")
    tran.set_defaults(run=run_depth)

    sweep = kinds.add_parser("centres", help="code centres from .ac records ac_00.txt to ac_31.txt")
    sweep.add_argument("folder")
    sweep.add_argument("--codes", type=int, default=centres.CODES)
    sweep.add_argument("--input", default="vi")
    sweep.add_argument("--output", default="vbp")
    sweep.add_argument("--lowest", type=float, help="lowest centre to reach, MHz, for a margin line")
    sweep.add_argument("--highest", type=float, help="highest centre to reach, MHz, for a margin line")
    sweep.add_argument("--gap", type=float, help="largest gap allowed, MHz, for a margin line")
    sweep.set_defaults(run=run_centres)

    ramp = kinds.add_parser("startup", help="settling to 2 %% of the final value")
    ramp.add_argument("folder")
    ramp.add_argument("files", nargs="*", default=["tran.txt"])
    ramp.add_argument("--column", action="append", required=True,
                      help="NAME, or NAME:REFERENCE with the operating point in the column REFERENCE")
    ramp.add_argument("--low", action="append", default=[], help="NAME=VOLTS, a node that must end below VOLTS")
    ramp.add_argument("--start", type=float, help="start time in s, the record's start if left out")
    ramp.add_argument("--tail", type=float, default=startup.TAIL, help="fraction of the record for the final value")
    ramp.add_argument("--band", type=float, default=startup.BAND)
    ramp.set_defaults(run=run_startup)
    return main


def emit(label, compute):
    """Print the figures that compute returns as name = value lines, or the reason there are none."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        note(f"{label}: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    return emit(f"pohtra.post {arguments.kind}", lambda: arguments.run(arguments))


if __name__ == "__main__":
    sys.exit(main())
