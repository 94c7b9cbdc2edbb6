import argparse
import math
import sys
from pathlib import Path

import numpy as np

from pohtra import post, wave
from pohtra.wave import MeasureError

LOWEST = 1e6
HIGHEST = 264e6
PERIODS = 2
SETTLE = 20e-9
MIN_SAMPLES = 16
RESIDUE = 0.02


def ac_gain_db(record):
    """Gain in dB at each frequency of an .ac record with complex columns vin and vout."""
    frequency = record.real(record.names[0])
    vin = record.complex("vin")
    vout = record.complex("vout")
    name = record.path.name
    if frequency[0] > LOWEST * (1 + 1e-6) or frequency[-1] < HIGHEST * (1 - 1e-6):
        raise MeasureError(f"{name}: the sweep covers {frequency[0] / 1e6:.3g} to {frequency[-1] / 1e6:.3g} MHz, "
                           f"not {LOWEST / 1e6:g} to {HIGHEST / 1e6:g} MHz")
    if np.any(np.abs(vin) == 0):
        raise MeasureError(f"{name}: the input is zero at some frequency")
    gain = 20 * np.log10(np.abs(vout / vin))
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"{name}: the gain is not finite everywhere")
    return frequency, gain


def fit(time, signal, frequency):
    """Amplitude and rms residue of a sine at a known frequency, over an offset and a slow drift."""
    start = time[0]
    span = time - start
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), span, span ** 2])
    weights, _, _, _ = np.linalg.lstsq(basis, signal, rcond=None)
    residue = signal - basis @ weights
    return float(np.hypot(weights[0], weights[1])), float(np.sqrt(np.mean(residue ** 2)))


def tone_gain_db(record, frequency, periods=PERIODS):
    """Gain of a tone record (vin, vout) fitted over its last whole periods."""
    name = record.path.name
    time = record.real(record.names[0])
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0] + SETTLE * (1 - 1e-6):
        raise MeasureError(f"{name}: {stop * 1e9:.1f} ns of record leaves no {SETTLE * 1e9:.0f} ns to settle "
                           f"before the last {periods} periods at {frequency / 1e6:g} MHz")
    select = time >= start - 1e-6 / frequency
    count = int(np.count_nonzero(select))
    if count < MIN_SAMPLES * periods:
        raise MeasureError(f"{name}: {count} samples in {periods} periods at {frequency / 1e6:g} MHz")

    levels = {}
    for column in ("vin", "vout"):
        signal = record.real(column)[select]
        level, residue = fit(time[select], signal, frequency)
        if level == 0 or residue > RESIDUE * level:
            raise MeasureError(f"{name}: {column} is not a clean tone at {frequency / 1e6:g} MHz "
                               f"(residue {residue / max(level, 1e-30):.1%} of the amplitude)")
        levels[column] = level
    return 20 * math.log10(levels["vout"] / levels["vin"])


def measure(folder, codes, tones):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    ac = []
    tone = []
    for code in codes:
        path = folder / f"ac_{code}.txt"
        _, gain = ac_gain_db(wave.read(path))
        ac += [gain.min(), gain.max()]
        print(f"{path.name}: {gain.min():.3f} to {gain.max():.3f} dB", file=sys.stderr)
        for mhz in tones:
            path = folder / f"tone_{code}_{mhz:g}.txt"
            gain = tone_gain_db(wave.read(path), mhz * 1e6)
            tone.append(gain)
            print(f"{path.name}: {gain:.3f} dB", file=sys.stderr)
    if not ac or not tone:
        raise MeasureError("no code or no tone was given")
    figures = {
        "ac_gain_min_db": min(ac), "ac_gain_max_db": max(ac),
        "tone_gain_min_db": min(tone), "tone_gain_max_db": max(tone),
    }
    figures["gain_min_db"] = min(figures["ac_gain_min_db"], figures["tone_gain_min_db"])
    figures["gain_max_db"] = max(figures["ac_gain_max_db"], figures["tone_gain_max_db"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pohtra.passband",
                                     description="passband gain from .ac records and 100 mV tone records")
    parser.add_argument("folder")
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--tones", type=float, nargs="+", required=True, help="tone frequencies in MHz")
    arguments = parser.parse_args(argv)
    return post.emit("pohtra.passband", lambda: measure(arguments.folder, arguments.codes, arguments.tones))


if __name__ == "__main__":
    sys.exit(main())
