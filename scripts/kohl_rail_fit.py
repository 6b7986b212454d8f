"""kohl_rail model fit"""
import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
F_LOW = 1e4    # Hz, the block benches' low-frequency point
F_HIGH = 1e7   # Hz, their high-frequency point
BAND = (0.02, 0.98)   # share of the current at VDD/2 over which a turn-on is fitted
MISS = 0.2            # largest gap between a fitted turn-on and its sweep, same share


class FitError(Exception):
    pass


def read_figures(text, names):
    """Figures printed as 'name = value' by ngspice; every name must be there, once."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") or "error:" in line.lower():
            raise FitError(f"simulation error: {line.strip()}")
        # ngspice falls back to a transient run when no operating point converges, and says no more
        if "transient op" in line.lower():
            raise FitError(f"no operating point: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FitError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FitError(f"{name} is not a number: {value}") from None
        if not math.isfinite(found[name]):
            raise FitError(f"{name} is not finite: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("not printed: " + ", ".join(missing))
    return found


def fit_miller(y12_low_im, y12_high_re, y12_high_im, f_low=F_LOW, f_high=F_HIGH):
    """Cc in series with Rz, and a plain Cf beside them, from the transfer admittance
    Y = jwCc/(1 + jwRzCc) + jwCf read at a low and a high frequency."""
    w_low = 2 * math.pi * f_low
    w_high = 2 * math.pi * f_high
    c_total = y12_low_im / w_low
    a = y12_high_re / w_high                  # w Rz Cc^2 / (1 + (w Rz Cc)^2)
    b = c_total - y12_high_im / w_high         # Cc (w Rz Cc)^2 / (1 + (w Rz Cc)^2)
    if c_total <= 0 or a <= 0 or b <= 0:
        raise FitError(f"Miller admittance does not fit a series RC: C {c_total:.3e}, a {a:.3e}, b {b:.3e}")
    x = b / a                                  # w Rz Cc
    cc = a * (1 + x * x) / x
    rz = x / (w_high * cc)
    return cc, rz, c_total - cc


def fit_pole(low_re, high_re, high_im, f_high=F_HIGH):
    """Low-frequency value and the pole of g0/(1 + jf/fp) read at f_high."""
    lag = math.atan2(-high_im, high_re)
    if low_re <= 0 or high_re <= 0 or lag <= 0:
        raise FitError(f"no lagging pole: {low_re:.3e}, {high_re:.3e} {high_im:+.3e}j")
    return low_re, f_high / math.tan(lag)


def trim_units(units):
    """IUN, IUP and IUU from the unit deck's figures, each half the differential-current change
    of one code step at its own common mode; a unit that is not positive steers the wrong way."""
    params = {}
    for name, figure in (("IUN", "units_iun"), ("IUP", "units_iup"), ("IUU", "units_iuu")):
        if figure not in units:
            raise FitError(f"not measured: {figure}")
        value = units[figure]
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"{figure} = {value:.3e} A: the unit is not positive")
        params[name] = value
    return params


def read_sweep(text, names):
    """A sweep written by ngspice's wrdata with one scale column and the names on top: the
    scale as 'level', then each named column; every value finite, the levels rising."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError("sweep is empty")
    header = lines[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise FitError("not in the sweep: " + ", ".join(missing))
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"sweep line {number}: {' '.join(fields)!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise FitError(f"sweep line {number}: {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise FitError("sweep has fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError("sweep levels do not rise")
    sweep = {"level": table[:, 0]}
    for name in names:
        sweep[name] = table[:, header.index(name)]
    return sweep


def logistic(levels, centre, width, rising=True):
    """1/(1 + exp(-(v - centre)/width)) for a device that turns on as v rises, mirrored for one
    that turns off."""
    sense = 1 if rising else -1
    argument = np.clip(-sense * (np.asarray(levels, float) - centre) / width, -40, 40)
    return 1 / (1 + np.exp(argument))


def fit_turn_on(levels, currents, mid, rising=True):
    """Centre and width of the logistic that a current follows over a level, taken as a share of
    its value at mid, and the largest gap between the two. Least squares on the log-odds within
    BAND, each point weighted so that its error counts as a share, not as log-odds."""
    levels = np.asarray(levels, float)
    currents = np.asarray(currents, float)
    if levels.shape != currents.shape or levels.size < 5:
        raise FitError(f"{levels.size} levels and {currents.size} currents")
    if np.any(np.diff(levels) <= 0) or not levels[0] <= mid <= levels[-1]:
        raise FitError(f"levels do not rise through {mid:.3f} V")
    reference = np.interp(mid, levels, currents)
    if not reference > 0:
        raise FitError(f"current at {mid:.3f} V is {reference:.3e} A")
    share = currents / reference

    # fit the log-odds within the band
    inside = (share > BAND[0]) & (share < BAND[1])
    if inside.sum() < 4:
        raise FitError(f"{inside.sum()} points of the sweep turn on between {BAND[0]} and {BAND[1]}")
    y = share[inside]
    slope, intercept = np.polyfit(levels[inside], np.log(y / (1 - y)), 1, w=y * (1 - y))
    if (slope > 0) != rising:
        raise FitError("the current " + ("falls" if rising else "rises") + " through its turn-on")
    centre, width = -intercept / slope, abs(1 / slope)

    # hold the whole sweep to it
    miss = np.max(np.abs(logistic(levels, centre, width, rising) - share))
    if miss > MISS:
        raise FitError(f"the logistic misses the sweep by {miss:.3f} of the current at {mid:.3f} V")
    return centre, width, miss


def split_gm(gm1, gmn, gmp):
    """GM1 shared between the pairs in the ratio of their own gm."""
    if gm1 <= 0 or gmn <= 0 or gmp <= 0:
        raise FitError(f"gm {gm1:.3e}, NMOS pair {gmn:.3e}, PMOS pair {gmp:.3e} S: not all positive")
    return gm1 * gmn / (gmn + gmp), gm1 * gmp / (gmn + gmp)


def weaker(a, b):
    """The smaller magnitude of two drives of opposite sense."""
    return min(abs(a), abs(b))


def fit(op, pairs, summing, output, vdd):
    """Model parameters from the operating point and the three block benches."""
    alpha, fp1 = fit_pole(summing["sum_gm_lo_re"], summing["sum_gm_hi_re"], summing["sum_gm_hi_im"])
    gm_pairs = pairs["pairs_gmn"] + pairs["pairs_gmp"]
    cc, rz, cf = fit_miller(output["out_y12_lo_im"], output["out_y12_hi_re"], output["out_y12_hi_im"])
    c_total = cc + cf
    w_low = 2 * math.pi * F_LOW
    if summing["sum_g1"] <= 0:
        raise FitError("summing stage output conductance is not positive")
    params = {
        "VDD": vdd,
        "GM1": alpha,
        "FP1": fp1,
        "ISLEW": weaker(pairs["pairs_isteer_pos"], pairs["pairs_isteer_neg"]) * alpha / gm_pairs,
        "R1": 1 / summing["sum_g1"],
        "C1": summing["sum_c1"] + output["out_y11_lo_im"] / w_low - c_total,
        "V1_LOW": -op["op_nd"],
        "V1_HIGH": vdd - op["op_nc"],
        "CC": cc,
        "RZ": rz,
        "CF": cf,
        "GM2": -output["out_y21_lo_re"],
        "GO2": output["out_y22_lo_re"],
        "C2": output["out_y22_lo_im"] / w_low - c_total,
        "ISOURCE": output["out_isource"],
        "ISINK": output["out_isink"],
        "VOH": output["out_voh"],
        "VOL": output["out_vol"],
    }
    for name in ("GM1", "ISLEW", "R1", "C1", "CC", "RZ", "GM2", "GO2", "C2", "ISOURCE", "ISINK"):
        if params[name] <= 0:
            raise FitError(f"{name} = {params[name]:.3e} is not positive")
    if not params["VOL"] < vdd / 2 < params["VOH"]:
        raise FitError(f"swing {params['VOL']:.3f} to {params['VOH']:.3f} V misses VDD/2")
    return params


def fit_full_range(pairs, pair_sweep, units, gm1, vdd):
    """Parameters of the full-range trim from the input pairs' bench and the unit deck: the
    conduction of each pair over the common mode, each pair's share of GM1 and the three trim
    units. Also the largest miss of each turn-on."""
    # check that every figure is there and the sweep runs rail to rail
    for source, names in ((pairs, ["pairs_gmn", "pairs_gmp"]),
                          (pair_sweep, ["level", "pairs_in", "pairs_ip"])):
        missing = [name for name in names if name not in source]
        if missing:
            raise FitError("not measured: " + ", ".join(missing))
    levels = pair_sweep["level"]
    if not (abs(levels[0]) < 1e-3 and abs(levels[-1] - vdd) < 1e-3):
        raise FitError(f"the sweep runs from {levels[0]:.3f} to {levels[-1]:.3f} V, not 0 to {vdd:.3f} V")

    # fit each pair's turn-on, normalised at VDD/2
    mid = vdd / 2
    turn_on = {
        "N": fit_turn_on(levels, pair_sweep["pairs_in"], mid, rising=True),
        "P": fit_turn_on(levels, pair_sweep["pairs_ip"], mid, rising=False),
    }
    params = {}
    for name, (centre, width, _) in turn_on.items():
        params["X" + name] = centre
        params["W" + name] = width

    # share GM1, and take the units as measured
    params["GN"], params["GP"] = split_gm(gm1, pairs["pairs_gmn"], pairs["pairs_gmp"])
    params.update(trim_units(units))
    return params, {name: miss for name, (_, _, miss) in turn_on.items()}


def poles(p, follower=False, rl=10e3, cl=10e-12):
    """Poles (1/s, negative real parts) of the model's small-signal equations, states
    i1, v1, out, vc as in model/kohl_rail_model.sv, open loop or as a follower (preset)."""
    tau1 = 1 / (2 * math.pi * p["FP1"])
    ca = p["C1"] + p["CF"]
    cb = p["C2"] + cl + p["CF"]
    det = ca * cb - p["CF"] ** 2
    g_out = p["GO2"] + 1 / rl
    # f1 = -i1 - v1/R1 - ic, f2 = -GM2 v1 + ic - g_out out, ic = (v1 - vc - out)/RZ
    f1 = np.array([-1, -1 / p["R1"] - 1 / p["RZ"], 1 / p["RZ"], 1 / p["RZ"]])
    f2 = np.array([0, -p["GM2"] + 1 / p["RZ"], -g_out - 1 / p["RZ"], -1 / p["RZ"]])
    a = np.zeros((4, 4))
    a[0] = [-1 / tau1, 0, -p["GM1"] / tau1 if follower else 0, 0]
    a[1] = (cb * f1 + p["CF"] * f2) / det
    a[2] = (p["CF"] * f1 + ca * f2) / det
    a[3] = np.array([0, 1, -1, -1]) / (p["RZ"] * p["CC"])
    return np.linalg.eigvals(a)


def fastest_time_constant(p):
    """Over the open loop and the follower, which the trim's preset makes of the model."""
    return 1 / max(abs(pole) for mode in (False, True) for pole in poles(p, follower=mode))


def read_trace(text):
    """Columns time (ns), input and output (V) as the model bench writes them."""
    times, inputs, outputs = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise FitError(f"trace line {number}: {line!r}")
        try:
            t, vin, vout = (float(field) for field in fields)
        except ValueError:
            raise FitError(f"trace line {number}: {line!r}") from None
        times.append(t)
        inputs.append(vin)
        outputs.append(vout)
    if len(times) < 2:
        raise FitError("trace is empty")
    return times, inputs, outputs


def slowest_settle_ns(edges, expected):
    """The longest settling of the steps that step_response.settling found, which must be
    exactly the expected number."""
    if len(edges) != expected:
        raise FitError(f"{len(edges)} steps in the trace, expected {expected}")
    return max(edge["settle_ns"] for edge in edges)


def unity_crossing(gain_at, f_low, f_high, tolerance=2e-4, runs=24):
    """Frequency where gain_at(f) = 1; the gain must fall through 1 between f_low and f_high.

    Regula falsi on ln gain against ln f, with the Illinois halving so that neither end sticks:
    where the gain falls near 20 dB a decade the line through the bracket's ends lands close to
    the crossing, and a few runs of gain_at reach the tolerance. It stops when
    |ln gain| <= tolerance (the frequency then within about that fraction), and fails after
    `runs` evaluations without it."""
    g_low, g_high = gain_at(f_low), gain_at(f_high)
    if not g_low > 1 > g_high:
        raise FitError(f"gain {g_low:.3f} at {f_low:.3e} Hz and {g_high:.3f} at {f_high:.3e} Hz do not bracket 1")
    x0, y0 = math.log(f_low), math.log(g_low)
    x1, y1 = math.log(f_high), math.log(g_high)
    kept = 0   # the end that the last step kept: +1 the low one, -1 the high one
    for _ in range(runs - 2):
        x = x1 - y1 * (x1 - x0) / (y1 - y0)
        gain = gain_at(math.exp(x))
        if not gain > 0:
            raise FitError(f"gain {gain} at {math.exp(x):.4e} Hz")
        y = math.log(gain)
        if abs(y) <= tolerance:
            return math.exp(x)
        if y > 0:
            x0, y0 = x, y
            if kept == -1:
                y1 /= 2
            kept = -1
        else:
            x1, y1 = x, y
            if kept == +1:
                y0 /= 2
            kept = +1
    raise FitError(f"no unity crossing within {runs} gain runs: bracket {math.exp(x0):.4e} to {math.exp(x1):.4e} Hz")
