"""Parameters of the op-amp model from block runs of the transistors."""

import itertools

import numpy as np
from scipy.optimize import least_squares

from lomda import settling

# largest rms error of a fitted response, in nepers and radians (about 3 % and 1.7 degrees)
OPEN_LOOP_RESIDUAL = 0.03

# The gain profile is fitted over the output levels that the model's records use (up to 1.4 Vpp
# differential, 0.35 V a side) and a little beyond. Points whose gain has fallen under
# PROFILE_FLOOR of the gain at the operating point are left out, because the driver is deep in
# triode there and the swing limit takes over. The law follows the corners within 2.6 % rms, and
# a fit that leaves more than PROFILE_RESIDUAL stops the bench.
PROFILE_RANGE = 0.4
PROFILE_FLOOR = 0.2
PROFILE_RESIDUAL = 0.05

# the model's rounding of the distance to a rail, in volts
ROUNDING = 5e-3

# Below 1 MHz the Miller capacitance of the input pair follows the first stage's gain and reaches
# 11 pF, far slower than any part of the step, so the input admittance is fitted from there up.
INPUT_LOW_HZ = 1e6


class FitError(ValueError):
    pass


def _complex(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} must be a finite vector of at least 8 points")
    return values.astype(complex)


def _best_of(residual, starts, what, needs_success, limit=OPEN_LOOP_RESIDUAL, **options):
    """Least-squares fit from each start; the one of least cost, and its rms error.

    A start that fails, or ends with a residual that is not finite, is dropped. With needs_success,
    so is one whose solver reports no convergence.
    """
    best = None
    for start in starts:
        try:
            result = least_squares(residual, start, max_nfev=4000, **options)
        except (ValueError, FloatingPointError):
            continue
        if ((result.success or not needs_success) and np.all(np.isfinite(result.fun))
                and (best is None or result.cost < best.cost)):
            best = result
    if best is None:
        raise FitError(f"the {what} fit did not converge")
    error = float(np.sqrt(np.mean(best.fun ** 2)))
    if error > limit:
        raise FitError(f"the {what} fit leaves an rms error of {error:.3g}")
    return best, error


def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 8 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequency must rise from above 0 Hz over at least 8 points")
    return frequency


def crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated on log axes."""
    frequency = _frequency(frequency)
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise FitError(f"the response does not fall through {level:g} inside the sweep")
    k = below[0]
    ratio = np.log(level / magnitude[k - 1]) / np.log(magnitude[k] / magnitude[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + ratio * np.log(frequency[k] / frequency[k - 1])))


def at(frequency, values, target):
    """Complex value at target frequency, interpolated on a log frequency axis."""
    frequency = _frequency(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError(f"{target:g} Hz lies outside the sweep")
    axis = np.log(frequency)
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(np.log(target), axis, values.real) + 1j * np.interp(np.log(target), axis, values.imag))


def open_loop_response(parameters, frequency, load, rout):
    """Differential gain of the model under a load admittance (each side) behind rout."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w1 = 2 * np.pi * parameters["pole1_hz"]
    w2 = 2 * np.pi * parameters["pole2_hz"]
    numerator = (1 - s * parameters["zero1_s"]) * (1 - s * parameters["zero2_s"])
    denominator = (1 + s / w1) * (1 + s / (parameters["pole2_q"] * w2) + (s / w2) ** 2)
    return parameters["gain"] * numerator / denominator / (1 + rout * np.asarray(load))


def fit_open_loop(frequency, gain, load, rout, top_hz):
    """Gain, dominant pole, second pole pair and two zeros from the open-loop gain up to top_hz.

    The load admittance and rout are part of the fitted response, so the model under the same load
    gives the measured gain. Zeros are signed time constants, positive in the right half-plane.
    """
    frequency = _frequency(frequency)
    gain = _complex(gain, "gain")
    load = _complex(load, "load")
    if not frequency.size == gain.size == load.size:
        raise FitError("frequency, gain and load differ in length")
    inside = frequency <= top_hz
    if np.count_nonzero(inside) < 20:
        raise FitError(f"fewer than 20 points below {top_hz:g} Hz")
    f, measured, y = frequency[inside], gain[inside], load[inside]
    unity_s = 1 / (2 * np.pi * top_hz)

    def unpack(x):
        return {"gain": np.exp(x[0]), "pole1_hz": np.exp(x[1]), "pole2_hz": np.exp(x[2]),
                "pole2_q": np.exp(x[3]), "zero1_s": x[4] * unity_s, "zero2_s": x[5] * unity_s}

    def residual(x):
        # a start far off can overflow on its way, which only steers that start away
        with np.errstate(all="ignore"):
            ratio = np.log(open_loop_response(unpack(x), f, y, rout) / measured)
        ratio = np.where(np.isfinite(ratio), ratio, 1e3)
        return np.concatenate([ratio.real, ratio.imag])

    dc = abs(measured[0])
    pole1 = crossing(f, np.abs(measured), dc / np.sqrt(2))
    # The pole pair stays above the dominant pole and below a hundred times the fitted band, and
    # its quality factor within 0.05 to 20, so that a pair cannot split into a pole far outside it.
    lower = [-np.inf, np.log(pole1 / 10), np.log(10 * pole1), np.log(0.05), -50, -50]
    upper = [np.inf, np.log(pole1 * 10), np.log(100 * top_hz), np.log(20), 50, 50]
    # a few starts, since the pole pair and the zeros trade against each other
    starts = ([np.log(dc), np.log(pole1), np.log(pole2 * top_hz), np.log(quality), zero1, zero2]
              for pole2, quality, zero1, zero2
              in itertools.product((0.5, 1.0, 2.0), (0.5, 1.0), (-3, -1, 1), (0.5, 3)))
    best, error = _best_of(residual, starts, "open-loop", needs_success=True,
                           method="trf", bounds=(lower, upper))
    fitted = unpack(best.x)
    # the zero nearer the origin is the first
    if abs(fitted["zero2_s"]) > abs(fitted["zero1_s"]):
        fitted["zero1_s"], fitted["zero2_s"] = fitted["zero2_s"], fitted["zero1_s"]
    return {name: float(value) for name, value in fitted.items()} | {"open_loop_residual": error}


def output_resistance(frequency, total, load, target):
    """Real part of the op-amp's own output impedance at target, from the loaded impedance."""
    own = 1 / (1 / _complex(total, "total") - _complex(load, "load"))
    value = at(frequency, own, target).real
    if not value > 0:
        raise FitError(f"output resistance of {value:g} ohm at {target:g} Hz")
    return value


def input_network(parameters, frequency):
    """Admittance of one model input: conductance, capacitance and the branch through a pole pair."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w = 2 * np.pi * parameters["branch_pole_hz"]
    branch = (s * parameters["cin_branch"] * (1 - s * parameters["branch_zero_s"])
              / (1 + s / (parameters["branch_q"] * w) + (s / w) ** 2))
    return parameters["gin"] + s * parameters["cin"] + branch


def fit_input_admittance(frequency, admittance, low_hz, high_hz):
    """Conductance, capacitance and branch of one input, fitted from low_hz to high_hz.

    The input conductance rises forty times from its plateau between 20 and 300 MHz and then
    levels off, while the capacitance falls by 5 %. A capacitance through a pole pair with one
    zero follows both. Conductance and capacitance are each held to their own relative error,
    because the conductance is a hundred times smaller than the susceptance and would otherwise go
    unfitted. A step near 1 % overshoot moves by 0.1 % for 2 % of input capacitance, and by 0.2 %
    when the conductance is left out.
    """
    frequency = _frequency(frequency)
    admittance = _complex(admittance, "admittance")
    if frequency.size != admittance.size:
        raise FitError("frequency and admittance differ in length")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(inside) < 20:
        raise FitError(f"fewer than 20 points from {low_hz:g} to {high_hz:g} Hz")
    f, measured = frequency[inside], admittance[inside]
    omega = 2 * np.pi * f
    conductance, capacitance = measured.real, measured.imag / omega
    if not np.all(conductance > 0) or not np.all(capacitance > 0):
        raise FitError("the input admittance is not a positive conductance and capacitance over the band")
    unity_s = 1 / (2 * np.pi * high_hz)

    def unpack(x):
        return {"gin": np.exp(x[0]), "cin": np.exp(x[1]), "cin_branch": np.exp(x[2]),
                "branch_pole_hz": np.exp(x[3]), "branch_q": np.exp(x[4]), "branch_zero_s": x[5] * unity_s}

    def residual(x):
        with np.errstate(all="ignore"):
            model = input_network(unpack(x), f)
        result = np.concatenate([model.real / conductance - 1, model.imag / omega / capacitance - 1])
        return np.where(np.isfinite(result), result, 1e3)

    starts = ([np.log(conductance[0]), np.log(capacitance[0]), np.log(0.05 * capacitance[0]),
               np.log(pole * high_hz), np.log(quality), zero]
              for pole, quality, zero in itertools.product((0.3, 0.6, 1.2), (0.5, 1.0, 2.0), (-3, -1, 1)))
    best, error = _best_of(residual, starts, "input admittance", needs_success=False, method="lm")
    return {name: float(value) for name, value in unpack(best.x).items()} | {"input_residual": error}


def slew_rate(time, signal, start, low=0.2, high=0.6):
    """Slope of a straight line through the large step while it lies between low and high of its excursion."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 20:
        raise FitError("time and signal must be equal arrays of at least 20 points")
    before = signal[time <= start]
    if before.size == 0:
        raise FitError("the record starts after the step")
    initial, final = before[-1], signal[-1]
    if abs(final - initial) < 1e-3:
        raise FitError("no large step in the record")
    share = (signal - initial) / (final - initial)
    after = time > start
    first = np.flatnonzero(after & (share >= low))
    last = np.flatnonzero(after & (share >= high))
    if first.size == 0 or last.size == 0:
        raise FitError("the step never crosses its slewing window")
    window = slice(first[0], last[0] + 1)
    if last[0] - first[0] < 4:
        raise FitError("too few points in the slewing window")
    slope = np.polyfit(time[window], signal[window], 1)[0]
    return float(abs(slope))


def swing(outp, outn, vdd):
    """Highest and lowest single-ended output of an open-loop sweep through both rails."""
    outp, outn = np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)
    if outp.shape != outn.shape or outp.size < 8:
        raise FitError("the sweep needs two equal vectors of at least 8 points")
    both = np.concatenate([outp, outn])
    high, low = float(np.max(both)), float(np.min(both))
    # both rails reached: each output ends at one rail and starts at the other
    for side in (outp, outn):
        if abs(side[0] - side[-1]) < 0.5 * (high - low):
            raise FitError("the sweep does not reach both rails")
    if not 0 < low < high < vdd:
        raise FitError(f"swing {low:g} to {high:g} V lies outside the supply")
    return high, low


def limiter_slope(level, vdd, swing_high, swing_low):
    """Slope of the model's output limit x / (1 + x^12)^(1/12) at each output level, 1 at its middle."""
    high, low = vdd - swing_high, swing_low
    x = (np.asarray(level, dtype=float) - (high + low) / 2) / ((high - low) / 2)
    return (1 + x ** 12) ** (-13 / 12)


def margin(distance):
    """Distance to a rail, rounded off within ROUNDING of it as the model rounds it, and its slope."""
    distance = np.asarray(distance, dtype=float)
    root = np.sqrt(distance ** 2 + ROUNDING ** 2)
    return 0.5 * (distance + root), 0.5 * (1 + distance / root)


def stage_loss(parameters, level, vdd, swing_high, swing_low):
    """Gain lost at each output level toward both rails, as a share of the gain kept."""
    level = np.asarray(level, dtype=float)
    loss = 0
    for reach, distance, power in (
            (parameters["half_gain_low"] - swing_low, level - swing_low, parameters["loss_power_low"]),
            (parameters["half_gain_high"] - swing_high, vdd - swing_high - level, parameters["loss_power_high"])):
        rounded, slope = margin(distance)
        loss = loss + (max(reach, 1e-3) / rounded) ** power * slope
    return loss


def gain_profile(parameters, level, vdd, swing_high, swing_low, operating):
    """Gain at each output level of one side over its gain at the operating level."""
    return ((1 + stage_loss(parameters, operating, vdd, swing_high, swing_low))
            / (1 + stage_loss(parameters, level, vdd, swing_high, swing_low)))


def _at_crossing(difference, *values):
    """Each of values where difference passes through zero, interpolated between the points around it."""
    k = int(np.flatnonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0])
    share = difference[k] / (difference[k] - difference[k + 1])
    return [float((1 - share) * value[k] + share * value[k + 1]) for value in values]


def side_profiles(vin, outp, outn, firstp, firstn):
    """Each side's gain against its own output level, from an open-loop DC sweep with the first-stage nodes probed.

    Returns the output levels of both sides, pooled, each side's gain there over its gain at the
    operating point, and the operating level where the outputs cross. The second stage of each
    side gives its own loss of gain (the stage inverts, so its gain is a magnitude). The first stage
    also loses a little as its outputs swing, and that share of the whole op-amp's loss is laid on
    the two sides in proportion to their second-stage losses, so that the mean of the sides' losses,
    which is what the model's differential gain loses, equals the whole op-amp's.
    """
    arrays = [np.asarray(values, dtype=float) for values in (vin, outp, outn, firstp, firstn)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 20:
        raise FitError("the profile sweep needs five equal vectors of at least 20 points")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise FitError("the profile sweep holds a value that is not finite")
    vin, outp, outn, firstp, firstn = arrays
    if np.any(np.diff(vin) <= 0):
        raise FitError("the profile sweep's input must rise")
    difference = outp - outn
    if not difference[0] * difference[-1] < 0:
        raise FitError("the outputs do not cross inside the profile sweep")
    for first in (firstp, firstn):
        step = np.diff(first)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise FitError("a first-stage node does not move steadily along the profile sweep")

    stage_p = np.abs(np.gradient(outp, firstp))
    stage_n = np.abs(np.gradient(outn, firstn))
    stage = np.abs(np.gradient(difference, firstp - firstn))
    whole = np.abs(np.gradient(difference, vin))
    operating, stage_gain, whole_gain = _at_crossing(difference, (outp + outn) / 2, stage, whole)

    # losses of gain, 0 at the operating point
    loss_p, loss_n = stage_gain / stage_p - 1, stage_gain / stage_n - 1
    mean = (loss_p + loss_n) / 2
    # near the operating point both losses vanish and their ratio means nothing
    shared = mean > 0.01
    scale = np.where(shared, (whole_gain / whole - 1) / np.where(shared, mean, 1), 1)
    if np.any(scale <= 0):
        raise FitError("the op-amp gains where its second stage loses")
    level = np.concatenate([outp, outn])
    share = 1 / (1 + np.concatenate([loss_p * scale, loss_n * scale]))
    return level, share, operating


def fit_gain_profile(level, share, operating, vdd, swing_high, swing_low):
    """Half-gain levels and loss powers, each side, from its gain against output level.

    The model's own output limit is divided out first, so that the model gives the measured gain.
    Only points within PROFILE_RANGE of the operating level and above PROFILE_FLOOR count.
    """
    level, share = np.asarray(level, dtype=float), np.asarray(share, dtype=float)
    if level.shape != share.shape or level.ndim != 1 or not np.all(np.isfinite(share)):
        raise FitError("levels and gains must be finite vectors of one shape")
    high = vdd - swing_high
    if not swing_low < operating < high:
        raise FitError(f"operating level {operating:g} V lies outside the swing")
    target = share * limiter_slope(operating, vdd, swing_high, swing_low) / limiter_slope(level, vdd, swing_high,
                                                                                         swing_low)
    inside = (share >= PROFILE_FLOOR) & (np.abs(level - operating) <= PROFILE_RANGE)
    for side in (level < operating - 0.5 * PROFILE_RANGE, level > operating + 0.5 * PROFILE_RANGE):
        if np.count_nonzero(inside & side) < 10:
            raise FitError("the profile sweep leaves too few points on one side for the gain profile")
    fitted_level, measured = level[inside], target[inside]

    def unpack(x):
        return {"half_gain_low": x[0], "half_gain_high": vdd - x[1], "loss_power_low": x[2],
                "loss_power_high": x[3]}

    def residual(x):
        with np.errstate(all="ignore"):
            result = np.log(gain_profile(unpack(x), fitted_level, vdd, swing_high, swing_low, operating) / measured)
        return np.where(np.isfinite(result), result, 1e3)

    # A gentle loss far from the rail can reach past the operating level.
    lower = [swing_low + 2e-3, swing_low + 2e-3, 0.2, 0.2]
    upper = [high - 2e-3, high - 2e-3, 20, 20]
    trials = ([operating - reach, operating + reach, power, power]
              for reach, power in itertools.product((0.2, 0.35), (1.0, 3.0)))
    best, error = _best_of(residual, trials, "gain profile", needs_success=True, limit=PROFILE_RESIDUAL,
                           method="trf", bounds=(lower, upper))
    return {name: float(value) for name, value in unpack(best.x).items()} | {"profile_residual": error}


def node_pole(frequency, gain):
    """Pole of the first-stage node, from its gain with the outputs held."""
    magnitude = np.abs(_complex(gain, "node gain"))
    return crossing(frequency, magnitude, magnitude[0] / np.sqrt(2))


def offset(input_difference, output_difference, gain):
    """Input offset, the differential input that the op-amp needs to hold its output, reversed."""
    return output_difference / gain - input_difference


def fit_common_mode(frequency, loop):
    """DC gain and 3 dB frequency of the common-mode loop gain's magnitude."""
    magnitude = np.abs(_complex(loop, "loop"))
    dc = float(magnitude[0])
    if not dc > 1:
        raise FitError(f"common-mode loop gain of {dc:g} at {frequency[0]:g} Hz")
    return dc, crossing(frequency, magnitude, dc / np.sqrt(2))


def fit_all(frequency, gain, load, admittance, total, closed_gain, closed_load, closed_admittance,
            slew_time, slew_signal, slew_start, sweep_outp, sweep_outn, profile_input, profile_outp,
            profile_outn, profile_firstp, profile_firstn, node_frequency, node_gain, vdd, input_difference,
            output_difference, output_common, common_frequency, common_loop):
    """Every model parameter from the block runs of one corner.

    The output resistance comes from the open loop with the inputs held. Gain, poles, zeros and the
    input admittance come from the closed loop, where the op-amp sees the load of the step, because
    the loop is sensitive to the way the load and the input admittance change with frequency.
    """
    magnitude = np.abs(_complex(gain, "gain"))
    unity = crossing(frequency, magnitude, 1.0)
    # the loop crosses over where the gain equals the noise gain of 3
    loop = crossing(frequency, magnitude, 3.0)
    rout = output_resistance(frequency, total, load, loop)
    fit = fit_open_loop(frequency, closed_gain, closed_load, rout, 1.5 * unity)
    high, low = swing(sweep_outp, sweep_outn, vdd)
    level, share, operating = side_profiles(profile_input, profile_outp, profile_outn, profile_firstp, profile_firstn)
    profile = fit_gain_profile(level, share, operating, vdd, vdd - high, low)
    node = node_pole(node_frequency, node_gain)
    if not node > 2 * fit["pole1_hz"]:
        raise FitError(f"the first-stage node's pole, {node:g} Hz, lies too near the dominant pole")
    admittance = fit_input_admittance(frequency, closed_admittance, INPUT_LOW_HZ, 1.5 * unity)
    cm_gain, cm_pole = fit_common_mode(common_frequency, common_loop)
    return fit | profile | {
        "unity_hz": unity,
        "slew_rate": slew_rate(slew_time, slew_signal, slew_start),
        "offset": offset(input_difference, output_difference, fit["gain"]),
        "cin": admittance["cin"],
        "gin": admittance["gin"],
        "rout": rout,
        "swing_high": vdd - high,
        "swing_low": low,
        "cm_gain": cm_gain,
        "cm_pole_hz": cm_pole,
        "cm_offset": output_common,
        "node_pole_hz": node,
        "vdd": vdd,
        "cin_branch": admittance["cin_branch"],
        "branch_pole_hz": admittance["branch_pole_hz"],
        "branch_q": admittance["branch_q"],
        "branch_zero_s": admittance["branch_zero_s"],
        "input_residual": admittance["input_residual"],
    }


def figures(fit):
    """Fitted parameters in units near 1 to 1000."""
    def signed_mhz(time):
        return 0.0 if time == 0 else 1e-6 / (2 * np.pi * time)

    return {
        "gain_db": 20 * np.log10(fit["gain"]),
        "pole1_khz": fit["pole1_hz"] / 1e3,
        "pole2_mhz": fit["pole2_hz"] / 1e6,
        "pole2_q": fit["pole2_q"],
        "zero1_mhz": signed_mhz(fit["zero1_s"]),
        "zero2_mhz": signed_mhz(fit["zero2_s"]),
        "unity_mhz": fit["unity_hz"] / 1e6,
        "slew_v_per_us": fit["slew_rate"] / 1e6,
        "swing_high_v": fit["vdd"] - fit["swing_high"],
        "swing_low_v": fit["swing_low"],
        "swing_vpp": 2 * (fit["vdd"] - fit["swing_high"] - fit["swing_low"]),
        "offset_mv": fit["offset"] * 1e3,
        "cin_pf": fit["cin"] * 1e12,
        "rin_kohm": 1e-3 / fit["gin"] if fit["gin"] > 0 else 0.0,
        "cin_branch_pf": fit["cin_branch"] * 1e12,
        "branch_pole_mhz": fit["branch_pole_hz"] / 1e6,
        "branch_q": fit["branch_q"],
        "branch_zero_mhz": signed_mhz(fit["branch_zero_s"]),
        "rout_ohm": fit["rout"],
        "cm_gain_db": 20 * np.log10(fit["cm_gain"]),
        "cm_pole_khz": fit["cm_pole_hz"] / 1e3,
        "cm_offset_mv": fit["cm_offset"] * 1e3,
        "half_gain_low_v": fit["half_gain_low"],
        "half_gain_high_v": fit["vdd"] - fit["half_gain_high"],
        "loss_power_low": fit["loss_power_low"],
        "loss_power_high": fit["loss_power_high"],
        "node_pole_khz": fit["node_pole_hz"] / 1e3,
    }


def step_response(time, signal, start, final_window):
    """1 % settling and overshoot of a step, its final value the mean over the record's last final_window."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 2 or time[-1] - time[0] <= final_window:
        raise FitError("the record is shorter than its final window")
    final = float(np.mean(signal[time >= time[-1] - final_window]))
    return settling.step(time, signal, start, band=0.01, final=final)
