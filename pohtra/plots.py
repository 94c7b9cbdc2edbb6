import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from pohtra import centres, depth, passband, tone, wave
from pohtra.wave import MeasureError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pohtra.limits.toml"
SIZE = (6, 3.5)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CSV_HEADER = ["code", "frequency_hz", "depth_db"]
LEAD = 0.1


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as module

    return module


def limit(figure, side, limits=LIMITS):
    """The bound that the locked limits set on figure, or None where no row names it."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except OSError as error:
        raise MeasureError(f"{limits}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{limits}: {error}") from None
    found = [row[side] for row in rows if row.get("figure") == figure and side in row and not row.get("stretch")]
    if not found:
        return None
    return min(found) if side == "max" else max(found)


def required(figure, side):
    value = limit(figure, side)
    if value is None:
        raise MeasureError(f"{LIMITS.name}: no row sets a {side} on {figure}")
    return value


def sources(entries):
    pairs = []
    for entry in entries:
        label, mark, path = entry.partition("=")
        if not mark or not label or not path:
            raise MeasureError(f"{entry!r} is not LABEL=PATH")
        if label in (known for known, _ in pairs):
            raise MeasureError(f"label {label} is given twice")
        pairs.append((label, Path(path)))
    return pairs


def colour(label, index):
    return CORNER_COLOURS.get(label, f"C{index}")


def named(labels):
    labels = list(labels)
    if len(labels) == 1:
        return labels[0]
    return ", ".join(labels[:-1]) + " and " + labels[-1]


def new_figure():
    figure, axes = pyplot().subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)


def plot_centres(runs, output):
    bank = {}
    for label, folder in runs:
        bank[label] = [centres.sweep_centre(path) / 1e6 for path in centres.code_files(folder)]
    low = required("centres.f_lowest_mhz", "max")
    high = required("centres.f_highest_mhz", "min")

    figure, axes = new_figure()
    codes = np.arange(centres.CODES)
    for index, (label, found) in enumerate(bank.items()):
        axes.plot(codes, found, marker="o", markersize=3, linewidth=1, color=colour(label, index), label=label)
    for level in (low, high):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.text(codes[-1], low, f" {low:g} MHz", va="bottom", ha="right", fontsize=8)
    axes.text(0, high, f"{high:g} MHz ", va="bottom", ha="left", fontsize=8)
    axes.set_xlim(-0.5, codes[-1] + 0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("centre (MHz)")
    axes.set_title(f"Code centres at {named(bank)}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, output)


def plot_passband(runs, output, codes=(0, 31)):
    traces = []
    for label, folder in runs:
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        for code in codes:
            frequency, gain = passband.ac_gain_db(wave.read(folder / f"ac_{code}.txt"))
            traces.append((label, code, frequency, gain))
    low = required("passband.gain_min_db", "min")
    high = required("passband.gain_max_db", "max")

    figure, axes = new_figure()
    styles = ["-", "--", ":", "-."]
    labels = list(dict.fromkeys(label for label, _, _, _ in traces))
    for label, code, frequency, gain in traces:
        keep = (frequency >= passband.LOWEST * (1 - 1e-6)) & (frequency <= passband.HIGHEST * (1 + 1e-6))
        axes.semilogx(frequency[keep] / 1e6, gain[keep], linewidth=1, color=colour(label, labels.index(label)),
                      linestyle=styles[codes.index(code) % len(styles)], label=f"{label}, code {code}")
    for level in (low, high):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(passband.LOWEST / 1e6, passband.HIGHEST / 1e6)
    lowest = min(gain.min() for _, _, _, gain in traces)
    highest = max(gain.max() for _, _, _, gain in traces)
    axes.set_ylim(min(1.5 * low, lowest - 0.2), max(1.5 * high, highest + 0.2))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Passband gain, notch disabled, at {named(labels)}", fontsize=10)
    axes.legend(fontsize=7, ncol=len(labels), loc="lower left")
    save(figure, output)


def plot_settling(runs, output, periods=2):
    if len(runs) != 1:
        raise MeasureError("settling draws exactly one record")
    label, path = runs[0]
    record = wave.read(path)
    time = record.scale
    vatt = record.real("vatt")

    # same settled window as the depth benches, widened to three periods for a tone under 15 MHz
    tone_hz = tone.frequency(time, record.real("vin"), (time[0] + time[-1]) / 2, time[-1])
    result = depth.measure(record, window=max(depth.SETTLED_WINDOW, 3 / tone_hz))
    try:
        settle = depth.settling(record, result, periods=periods)
    except MeasureError as error:
        print(f"{record.path.name}: no settling time, {error}", file=sys.stderr)
        settle = None

    stop = result.on_window[1]
    start = max(result.start - LEAD * (stop - result.start), time[0])
    middles, levels = tone.envelope(time, record.real("vout"), result.frequency, start, stop, periods)
    with np.errstate(divide="ignore"):
        relative = 20 * np.log10(levels / result.amplitude_off)
    relative = np.maximum(relative, -80)
    shown = (time >= start) & (time <= stop)

    figure, axes = new_figure()
    axes.plot((middles - result.start) * 1e6, relative, color="tab:blue", linewidth=1, label="output tone")
    band = f"final depth {result.depth_db:.1f} dB \u00b1{depth.SETTLE_BAND_DB:g} dB"
    axes.axhspan(-result.depth_db - depth.SETTLE_BAND_DB, -result.depth_db + depth.SETTLE_BAND_DB,
                 color="tab:blue", alpha=0.15, linewidth=0, label=band)
    if settle is not None:
        axes.axvline(settle * 1e6, color="tab:blue", linestyle=":", linewidth=1, label=f"settled {settle * 1e6:.2f} us")
    bound = limit(f"{record.path.stem}.settle_us", "max")
    if bound is not None:
        axes.axvline(bound, color="black", linestyle="--", linewidth=0.8, label=f"{bound:g} us limit")
    axes.set_xlim((start - result.start) * 1e6, (stop - result.start) * 1e6)
    axes.set_xlabel(f"time from {result.start_edge} (us)")
    axes.set_ylabel("output tone re notch disabled (dB)")

    second = axes.twinx()
    second.plot((time[shown] - result.start) * 1e6, vatt[shown] * 1e3, color="tab:orange", linewidth=0.8)
    second.set_ylabel("vatt (mV)", color="tab:orange")
    second.tick_params(axis="y", colors="tab:orange")
    axes.set_title(f"LMS settling, {record.path.stem} at {label}, {result.frequency / 1e6:.2f} MHz", fontsize=10)
    axes.legend(fontsize=7, loc="center right")
    save(figure, output)


def read_depths(path):
    path = Path(path)
    text = wave.read_text(path)

    rows = list(csv.reader(text.splitlines()))
    if not rows or [name.strip() for name in rows[0]] != CSV_HEADER:
        raise MeasureError(f"{path.name}: the header is not {','.join(CSV_HEADER)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(CSV_HEADER):
            raise MeasureError(f"{path.name}: line {number} has {len(row)} fields, the header {len(CSV_HEADER)}")
        try:
            code = int(row[0])
            frequency, value = float(row[1]), float(row[2])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} holds a malformed number") from None
        if not 0 <= code < centres.CODES:
            raise MeasureError(f"{path.name}: line {number}: code {code} is outside 0 to {centres.CODES - 1}")
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(value)):
            raise MeasureError(f"{path.name}: line {number} holds a value out of range")
        points = found.setdefault(code, {})
        if frequency in points:
            raise MeasureError(f"{path.name}: line {number} repeats code {code} at {frequency:g} Hz")
        points[frequency] = value

    if not found:
        raise MeasureError(f"{path.name}: holds no rows")
    for code, points in found.items():
        if len(points) < 2:
            raise MeasureError(f"{path.name}: code {code} has fewer than two frequencies")
    return {code: np.array(sorted(points.items())) for code, points in sorted(found.items())}


def plot_frequency(runs, output):
    if len(runs) != 1:
        raise MeasureError("frequency draws exactly one table")
    label, path = runs[0]
    found = read_depths(path)

    figure, axes = new_figure()
    for index, (code, points) in enumerate(found.items()):
        axes.plot(points[:, 0] / 1e6, points[:, 1], marker="o", markersize=3, linewidth=1, color=f"C{index}",
                  label=f"code {code}")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("depth (dB)")
    codes = named(str(code) for code in found)
    axes.set_title(f"Depth against tone frequency, code{'s' if len(found) > 1 else ''} {codes}, at {label}",
                   fontsize=10)
    axes.legend(fontsize=8)
    save(figure, output)


KINDS = {
    "centres": (plot_centres, "code centres from each corner's centres records, LABEL=FOLDER"),
    "passband": (plot_passband, "notch-disabled gain from each corner's passband records, LABEL=FOLDER"),
    "settling": (plot_settling, "output tone and vatt after calibration from one depth record, LABEL=FILE"),
    "frequency": (plot_frequency, "depth against tone frequency from a code,frequency_hz,depth_db table, LABEL=FILE"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pohtra.plots", description="datasheet figures as PNG")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, (draw, text) in KINDS.items():
        sub = kinds.add_parser(kind, help=text)
        sub.add_argument("output", help="PNG to write")
        sub.add_argument("inputs", nargs="+", metavar="LABEL=PATH", help="a corner's label and its records")
        sub.set_defaults(draw=draw)
    arguments = parser.parse_args(argv)
    try:
        arguments.draw(sources(arguments.inputs), arguments.output)
    except MeasureError as error:
        print(f"pohtra.plots {arguments.kind}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
