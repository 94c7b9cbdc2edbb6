import numpy as np

from pohtra.wave import MeasureError

TAIL = 0.1
BAND = 0.02


class Unsettled(MeasureError):
    """A record that was read in full but does not settle within it."""


def average(time, signal):
    return float(np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def settling(time, signal, start=None, tail=TAIL, band=BAND, label="signal", final=None):
    """Time from start until the signal stays within band of its final value.

    The final value is the operating point where one is given, else the mean of the record's tail.
    """
    if start is None:
        start = time[0]
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{label}: start {start * 1e6:.3f} us lies outside the record")

    # final value from the last part of the record
    tail_start = time[-1] - tail * (time[-1] - start)
    late = time >= tail_start
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{label}: the last part of the record holds fewer than two samples")
    if final is None:
        final = average(time[late], signal[late])
    if final == 0:
        raise MeasureError(f"{label}: the final value is zero, so a relative band means nothing")

    limit = band * abs(final)
    select = time >= start
    t = time[select]
    outside = np.abs(signal[select] - final) > limit
    if np.any(outside & (t >= tail_start)):
        raise Unsettled(f"{label}: still outside {band:.0%} of {final:.4g} in the last part of the record "
                        f"(ends at {signal[-1]:.4g})")
    if not np.any(outside):
        return 0.0

    # interpolate the last entry into the band
    last = np.flatnonzero(outside)[-1]
    y = signal[select][last:last + 2] - final
    edge = np.copysign(limit, y[0])
    settled = t[last] + (t[last + 1] - t[last]) * (y[0] - edge) / (y[0] - y[1])
    return float(settled - start)


def ends_low(time, signal, level, tail=TAIL, label="signal"):
    """The mean of the record's tail, which must lie below level."""
    late = time >= time[-1] - tail * (time[-1] - time[0])
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{label}: the last part of the record holds fewer than two samples")
    value = average(time[late], signal[late])
    if value >= level:
        raise Unsettled(f"{label}: ends at {value:.4g}, not below {level:.4g}")
    return value
