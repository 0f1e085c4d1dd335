"""Lock and relock times from the TDC error at each REFB edge, and the worst of several."""

import math

WINDOW = 64
BOUND = 1


class MeasureError(ValueError):
    """A record that can't be read as one error a reference cycle."""


def _checked(errors):
    if not isinstance(errors, (list, tuple)) or not errors:
        raise MeasureError("no TDC errors to read")
    for index, error in enumerate(errors):
        if isinstance(error, bool) or not isinstance(error, int):
            raise MeasureError(f"TDC error {error!r} at cycle {index} is not a whole LSB count")
    return errors


def settled_at(errors, window=WINDOW, bound=BOUND):
    """Index of the edge that ends the first run of window errors within +-bound that
    lasts to the end of the record, or None when the record ends before one does.

    Errors that come back within bound after an excursion do not count, so a run that
    breaks later in the record is never taken as lock.
    """
    errors = _checked(errors)
    if window < 1 or bound < 0:
        raise MeasureError(f"window {window} and bound {bound} make no lock test")
    outside = [index for index, error in enumerate(errors) if abs(error) > bound]
    end = (outside[-1] if outside else -1) + window
    return end if end < len(errors) else None


def lock_time(times, errors, start, window=WINDOW, bound=BOUND):
    """Seconds from start to the end of the settled window, or None without one."""
    if len(times) != len(errors):
        raise MeasureError(f"{len(times)} edge times for {len(errors)} errors")
    for time in (*times, start):
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise MeasureError(f"edge time {time!r} is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("edge times do not rise")
    index = settled_at(errors, window, bound)
    if index is None:
        return None
    if times[index] < start:
        raise MeasureError("the record settles before its start")
    return times[index] - start


def worst(values):
    """(label, value) of the longest time in a mapping; None (never settled) is worst of all."""
    if not values:
        raise MeasureError("no times to pick the worst of")
    for label, value in values.items():
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise MeasureError(f"time {value!r} of {label} is not a number")
    return max(values.items(), key=lambda item: math.inf if item[1] is None else item[1])
