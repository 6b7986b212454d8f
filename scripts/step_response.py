"""kohl_rail step response"""
import math

import numpy as np


class StepError(ValueError):
    pass


def crossing(x, y, level, log_x=False):
    """x where y first crosses level, interpolated linearly (in log x if asked); None if never."""
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        return None
    i = changes[0]
    share = (level - y[i]) / (y[i + 1] - y[i])
    if log_x:
        return float(10 ** (math.log10(x[i]) + share * (math.log10(x[i + 1]) - math.log10(x[i]))))
    return float(x[i] + share * (x[i + 1] - x[i]))


def settling(time, vin, vout, share=1e-3, tail=0.5e-6):
    """Each input edge: its time, direction, settled value and time to settle within share of the step."""
    low, high = float(vin.min()), float(vin.max())
    if high - low <= 0:
        raise StepError("the input does not step")
    # find the input edges
    middle = 0.5 * (low + high)
    above = vin >= middle
    indices = np.nonzero(above[1:] != above[:-1])[0]
    if len(indices) == 0:
        raise StepError("no input edge")
    edges = [crossing(time[i:i + 2], vin[i:i + 2], middle) for i in indices]
    # settle each edge against the mean of its last tail
    band = share * (high - low)
    results = []
    for number, start in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else float(time[-1])
        if end - start < 2 * tail:
            raise StepError(f"the step at {start:.3g} s is held for less than {2 * tail:.3g} s")
        inside = (time >= start) & (time <= end)
        t, out = time[inside], vout[inside]
        final = float(out[t >= end - tail].mean())
        error = np.abs(out - final)
        outside = np.nonzero(error > band)[0]
        if len(outside) == 0:
            settle = 0.0
        else:
            last = outside[-1]
            if last + 1 >= len(t) or t[last + 1] > end - tail:
                raise StepError(f"the step at {start:.3g} s does not settle within {band * 1e3:.3g} mV")
            settle = crossing(t[last:last + 2], error[last:last + 2], band) - start
        rising = bool(above[indices[number] + 1])
        overshoot = (out.max() - final) if rising else (final - out.min())
        results.append({"start": start, "rising": rising, "final": final, "band": band,
                        "settle_ns": settle * 1e9, "overshoot_mv": max(0.0, float(overshoot)) * 1e3})
    return results
