import numpy as np

from balix_meas import MeasurementError

BAND = 0.02
TAIL = 0.02
CHECK = 0.25
FLAT = 0.005


def final_value(time, signal):
    """Time-weighted mean over the last 2 % of the record."""
    begin = time[-1] - TAIL * (time[-1] - time[0])
    inside = time >= begin
    if inside.sum() < 2:
        return float(signal[-1])
    time, signal = time[inside], signal[inside]
    return float(np.sum((signal[1:] + signal[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def settled_value(time, signal, start):
    """Final value of a record whose last quarter after start stays within 0.5 % of it."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    after = time >= start
    final = final_value(time[after], signal[after])
    tail = signal[time >= time[-1] - CHECK * (time[-1] - start)]
    spread = float(np.max(np.abs(tail - final)))
    if spread > FLAT * abs(final):
        raise MeasurementError(f"the record has not settled: its last {CHECK:.0%} moves {spread:.3g} about a final value of {final:.3g}")
    return final


def settling_time(time, signal, start, final=None):
    """Seconds from start until the signal stays within 2 % of its final value.

    final defaults to the record's own tail. A signal still outside the band at the end of
    the record has not settled within it, and gets the whole time from start to the end.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"the start {start:.4g} s lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    if final is None:
        final = final_value(time, signal)
    if final == 0:
        raise MeasurementError("the final value is 0, so no 2 % band can be drawn around it")

    excess = np.abs(signal - final) - BAND * abs(final)
    outside = np.flatnonzero((excess > 0) & (time >= start))
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k == len(time) - 1:
        return float(time[-1] - start)

    # LAST EXIT FROM THE BAND
    leave = time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])
    return max(leave - start, 0.0)
