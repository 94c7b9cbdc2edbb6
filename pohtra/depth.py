from dataclasses import dataclass

import numpy as np

from pohtra import tone
from pohtra.wave import MeasureError

SETTLED_WINDOW = 200e-9
EDGE_GUARD = 5e-9
OFF_DELAY = 150e-9
MIN_PERIODS = 2
SETTLE_BAND_DB = 1.0
SETTLED_HOLD = 200e-9


@dataclass(frozen=True)
class Names:
    input: str = "vin"
    output: str = "vout"
    enable: str = "notch_on"
    calibrated: str = "cal_done"
    hold: str = "lms_hold"


@dataclass
class Depth:
    depth_db: float
    frequency: float
    amplitude_on: float
    amplitude_off: float
    on_window: tuple
    off_window: tuple
    start: float
    start_edge: str
    fall: float


def measure(record, names=Names(), window=SETTLED_WINDOW):
    time = record.scale
    vin = record.real(names.input)
    vout = record.real(names.output)
    enable = record.real(names.enable)
    label = record.path.name

    rises = tone.edges(time, enable, names.enable, rising=True)
    falls = tone.edges(time, enable, names.enable, rising=False)
    if len(falls) == 0:
        raise MeasureError(f"{label}: {names.enable} never falls")
    fall = falls[-1]
    if np.any(rises > fall):
        raise MeasureError(f"{label}: {names.enable} rises again after its last fall")
    before = rises[rises < fall]
    enabled = before[-1] if len(before) else time[0]

    # The settled window ends a few ns before the notch is disabled, or before the loop is held where
    # the record has the hold line: the logic holds the loop one clock ahead of the notch, and the
    # hold's own edge moves a deep null by more than the settling band.
    end = fall
    hold = record.real(names.hold) if record.has(names.hold) else None
    if hold is not None and np.max(hold) - np.min(hold) > np.max(enable) / 2:
        holds = tone.edges(time, hold, names.hold, rising=True)
        holds = holds[(holds > enabled) & (holds <= fall)]
        if len(holds):
            end = holds[-1]
    on_stop = end - EDGE_GUARD
    frequency = tone.frequency(time, vin, on_stop - window, time[-1], names.input)
    on_periods = int(np.floor(window * frequency))
    on_start = on_stop - on_periods / frequency
    if on_periods < MIN_PERIODS:
        raise MeasureError(f"{label}: the settled window holds fewer than {MIN_PERIODS} tone periods")
    if on_start < enabled:
        raise MeasureError(f"{label}: {names.enable} is high for less than the settled window")

    # disabled window starts once the summer's vbp path has turned off
    off_start = fall + OFF_DELAY
    off_periods = int(np.floor((time[-1] - off_start) * frequency * (1 + 1e-9)))
    if off_periods < MIN_PERIODS:
        raise MeasureError(
            f"{label}: the record ends {(time[-1] - fall) * 1e9:.0f} ns after {names.enable} falls, "
            f"too early for {MIN_PERIODS} tone periods from {OFF_DELAY * 1e9:.0f} ns after it")
    off_stop = off_start + off_periods / frequency

    amplitude_on = tone.amplitude(time, vout, frequency, on_start, on_periods)
    amplitude_off = tone.amplitude(time, vout, frequency, off_start, off_periods)
    amplitude_in = tone.amplitude(time, vin, frequency, off_start, off_periods)
    if amplitude_off < 0.25 * amplitude_in:
        raise MeasureError(
            f"{label}: {names.output} carries no tone with the notch disabled "
            f"({amplitude_off * 1e3:.3g} mV against {amplitude_in * 1e3:.3g} mV on {names.input})")
    if amplitude_on <= 0:
        raise MeasureError(f"{label}: {names.output} is exactly zero in the settled window")

    # settling runs from the end of calibration, or from the notch's first enable without it
    if record.has(names.calibrated):
        done = tone.edges(time, record.real(names.calibrated), names.calibrated, rising=True)
        done = done[done < on_start]
        if len(done) == 0:
            raise MeasureError(f"{label}: {names.calibrated} does not rise before the settled window")
        start, start_edge = done[-1], names.calibrated
    else:
        if len(rises) == 0:
            raise MeasureError(f"{label}: {names.enable} never rises")
        start, start_edge = rises[0], names.enable

    return Depth(
        depth_db=float(20 * np.log10(amplitude_off / amplitude_on)),
        frequency=frequency,
        amplitude_on=amplitude_on,
        amplitude_off=amplitude_off,
        on_window=(on_start, on_stop),
        off_window=(off_start, off_stop),
        start=start,
        start_edge=start_edge,
        fall=fall,
    )


def settling(record, depth, names=Names(), periods=1):
    time = record.scale
    vout = record.real(names.output)
    label = record.path.name
    span = periods / depth.frequency

    # windows centred from the start edge up to the settled window's end
    low = max(depth.start - span / 2, time[0])
    centres, levels = tone.envelope(time, vout, depth.frequency, low, depth.on_window[1], periods)
    with np.errstate(divide="ignore"):
        trace = 20 * np.log10(depth.amplitude_off / levels)
    outside = np.flatnonzero(~(np.abs(trace - depth.depth_db) <= SETTLE_BAND_DB))

    if len(outside) == 0:
        settled = centres[0]
    else:
        last = outside[-1]
        if last + 1 >= len(centres):
            raise MeasureError(f"{label}: the output is not within {SETTLE_BAND_DB:g} dB of its depth at the end")
        excess = np.abs(trace[last:last + 2] - depth.depth_db) - SETTLE_BAND_DB
        if not np.isfinite(excess[0]):
            settled = centres[last + 1]
        else:
            settled = centres[last] + (centres[last + 1] - centres[last]) * excess[0] / (excess[0] - excess[1])

    # the band must also hold before the settled window, because a slow drift looks flat over that window alone
    if settled > depth.on_window[0] - SETTLED_HOLD:
        raise MeasureError(
            f"{label}: the loop is not within {SETTLE_BAND_DB:g} dB of its depth for "
            f"{SETTLED_HOLD * 1e9:.0f} ns before the settled window (it enters at {settled * 1e6:.3f} us)")
    return max(settled - depth.start, 0.0)


def excursion(record, depth, name="vatt"):
    """Change of a control voltage from the start edge to the mean over the settled window, in volts.

    A loop that never moves still reads as settled when it starts near its final gain, so the
    excursion is printed beside the settling time.
    """
    time = record.scale
    level = record.real(name)
    label = record.path.name
    if not time[0] <= depth.start <= time[-1]:
        raise MeasureError(f"{label}: the start edge at {depth.start * 1e6:.3f} us lies outside the record")
    start, stop = depth.on_window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{label}: the settled window holds fewer than two points of {name}")
    if not np.all(np.isfinite(level[inside])):
        raise MeasureError(f"{label}: {name} is not finite in the settled window")
    initial = float(np.interp(depth.start, time, level))
    settled = float(np.trapezoid(level[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return settled - initial


def harmonic(record, depth, order=3, names=Names()):
    """Level of the output's harmonic over the settled window against the input's fundamental, in dBc.

    The harmonics up to the fifth are fitted by least squares to the record's own points in the
    window, so no interpolation between points lowers a harmonic that has only a few points a period.
    """
    time = record.scale
    label = record.path.name
    start, stop = depth.on_window
    inside = (time >= start) & (time < stop)
    periods = (stop - start) * depth.frequency
    highest = max(order, 5)
    if np.count_nonzero(inside) < (2 * highest + 2) * periods:
        raise MeasureError(f"{label}: the settled window holds too few points a period for harmonic {highest}")

    phase = 2 * np.pi * depth.frequency * (time[inside] - start)
    columns = [np.ones_like(phase)]
    for k in range(1, highest + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)

    levels = {}
    for name in (names.input, names.output):
        values = record.real(name)[inside]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{label}: {name} is not finite in the settled window")
        fit = np.linalg.lstsq(basis, values, rcond=None)[0]
        levels[name] = np.hypot(fit[1::2], fit[2::2])

    reference = levels[names.input][0]
    if reference <= 0:
        raise MeasureError(f"{label}: {names.input} carries no tone in the settled window")
    level = levels[names.output][order - 1]
    if level <= 0:
        raise MeasureError(f"{label}: {names.output} has exactly no harmonic {order}")
    return float(20 * np.log10(level / reference))
