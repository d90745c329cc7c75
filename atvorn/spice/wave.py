# ----------------------------------------------------------------------------
# wave.py : crossings, settling and integrals of sampled traces
# ----------------------------------------------------------------------------


def crossing(time, values, level, rising):
    """First time the trace passes the level in the given direction, by
    linear interpolation, or None."""
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def settling(time, values, target, band):
    """Time after which the trace stays within band of target."""
    outside = [index for index, value in enumerate(values)
               if abs(value - target) > band]
    if not outside:
        return 0.0
    if outside[-1] == len(values) - 1:
        return None
    return time[outside[-1] + 1]


def integral(time, values, end):
    """Trapezoid integral of the trace from its first sample to end."""
    total = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= end:
            break
        right = min(time[index], end)
        share = (right - time[index - 1]) / (time[index] - time[index - 1])
        upper = values[index - 1] + share * (values[index] - values[index - 1])
        total += 0.5 * (values[index - 1] + upper) * (right - time[index - 1])
    return total
