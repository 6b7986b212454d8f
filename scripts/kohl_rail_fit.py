"""kohl_rail model fit"""
import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
F_LOW = 1e4    # Hz, the block benches' low-frequency point
F_HIGH = 1e7   # Hz, their high-frequency point


class FitError(Exception):
    pass


def read_figures(text, names):
    """Figures printed as 'name = value' by ngspice; every name must be there, once."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") or "error:" in line.lower():
            raise FitError(f"simulation error: {line.strip()}")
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


def fit_dac(i63, i64, i64_compare, i65, gm1):
    """Step referred to the input, the code of zero DAC current, and the compare half step."""
    unit = (i65 - i63) / 2
    if unit <= 0 or gm1 <= 0:
        raise FitError(f"DAC current does not rise with the code: {unit:.3e} A a code")
    return unit / gm1, 64 - i64 / unit, (i64 - i64_compare) / unit


def weaker(a, b):
    """The smaller magnitude of two drives of opposite sense."""
    return min(abs(a), abs(b))


def fit(op, pairs, summing, output, dac, vdd):
    """Model parameters from the operating point and the four block benches."""
    alpha, fp1 = fit_pole(summing["sum_gm_lo_re"], summing["sum_gm_hi_re"], summing["sum_gm_hi_im"])
    gm_pairs = pairs["pairs_gmn"] + pairs["pairs_gmp"]
    cc, rz, cf = fit_miller(output["out_y12_lo_im"], output["out_y12_hi_re"], output["out_y12_hi_im"])
    c_total = cc + cf
    w_low = 2 * math.pi * F_LOW
    if summing["sum_g1"] <= 0:
        raise FitError("summing stage output conductance is not positive")
    step, code_zero, half = fit_dac(dac["dac_i63"], dac["dac_i64"], dac["dac_i64_compare"],
                                    dac["dac_i65"], gm_pairs)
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
        "STEP": step,
        "CODE_ZERO": code_zero,
        "HALF_STEP": half,
    }
    for name in ("GM1", "ISLEW", "R1", "C1", "CC", "RZ", "GM2", "GO2", "C2", "ISOURCE", "ISINK"):
        if params[name] <= 0:
            raise FitError(f"{name} = {params[name]:.3e} is not positive")
    if not params["VOL"] < vdd / 2 < params["VOH"]:
        raise FitError(f"swing {params['VOL']:.3f} to {params['VOH']:.3f} V misses VDD/2")
    return params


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


def unity_crossing(gain_at, f_low, f_high, iterations=14):
    """Frequency where gain_at(f) = 1, by bisection in log f; gain must fall through 1."""
    g_low, g_high = gain_at(f_low), gain_at(f_high)
    if not g_low > 1 > g_high:
        raise FitError(f"gain {g_low:.3f} at {f_low:.3e} Hz and {g_high:.3f} at {f_high:.3e} Hz do not bracket 1")
    for _ in range(iterations):
        f_mid = math.sqrt(f_low * f_high)
        if gain_at(f_mid) > 1:
            f_low = f_mid
        else:
            f_high = f_mid
    return math.sqrt(f_low * f_high)
