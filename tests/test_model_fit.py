import numpy as np
import pytest

from lomda import model_fit

FREQUENCY = np.logspace(3, np.log10(2e9), 200)
LOAD = 2j * np.pi * FREQUENCY * 2.4e-12 + 1 / 30e3
KNOWN = {"gain": 2400.0, "pole1_hz": 40e3, "pole2_hz": 150e6, "pole2_q": 0.8,
         "zero1_s": -1.7e-9, "zero2_s": 0.9e-9}


def test_open_loop_fit_returns_known_poles_and_zeros():
    gain = model_fit.open_loop_response(KNOWN, FREQUENCY, LOAD, 400.0)
    fitted = model_fit.fit_open_loop(FREQUENCY, gain, LOAD, 400.0, 300e6)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert fitted["open_loop_residual"] < 1e-4


def test_open_loop_fit_keeps_the_sign_of_each_zero():
    mirrored = KNOWN | {"zero1_s": 1.7e-9, "zero2_s": -0.9e-9}
    gain = model_fit.open_loop_response(mirrored, FREQUENCY, LOAD, 400.0)
    fitted = model_fit.fit_open_loop(FREQUENCY, gain, LOAD, 400.0, 300e6)
    assert fitted["zero1_s"] == pytest.approx(1.7e-9, rel=1e-3)
    assert fitted["zero2_s"] == pytest.approx(-0.9e-9, rel=1e-3)


def test_open_loop_fit_fails_on_a_response_it_cannot_follow():
    gain = model_fit.open_loop_response(KNOWN, FREQUENCY, LOAD, 400.0)
    # a notch near the crossover, which no term of the model has
    notch = 1 - 0.6 / (1 + ((FREQUENCY - 30e6) / 3e6) ** 2)
    with pytest.raises(model_fit.FitError, match="rms error"):
        model_fit.fit_open_loop(FREQUENCY, gain * notch, LOAD, 400.0, 300e6)


def test_open_loop_fit_fails_on_garbled_input():
    gain = model_fit.open_loop_response(KNOWN, FREQUENCY, LOAD, 400.0)
    gain[50] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit_open_loop(FREQUENCY, gain, LOAD, 400.0, 300e6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_open_loop(FREQUENCY[::-1], gain[::-1], LOAD, 400.0, 300e6)


def test_crossing_on_a_single_pole():
    magnitude = 1000 / np.abs(1 + 1j * FREQUENCY / 1e5)
    assert model_fit.crossing(FREQUENCY, magnitude, 1.0) == pytest.approx(1e8, rel=1e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.crossing(FREQUENCY, magnitude, 1e-6)


def test_output_resistance():
    total = 1 / (1 / 390.0 + LOAD)
    assert model_fit.output_resistance(FREQUENCY, total, LOAD, 30e6) == pytest.approx(390.0, rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.output_resistance(FREQUENCY, -total, LOAD, 30e6)


BRANCH = {"gin": 2.6e-6, "cin": 1.875e-12, "cin_branch": 0.113e-12, "branch_pole_hz": 134e6, "branch_q": 0.7,
          "branch_zero_s": -1.28e-9}


def test_input_admittance_fit_returns_a_known_branch():
    admittance = model_fit.input_network(BRANCH, FREQUENCY)
    fit = model_fit.fit_input_admittance(FREQUENCY, admittance, 1e6, 280e6)
    for name, value in BRANCH.items():
        assert fit[name] == pytest.approx(value, rel=1e-3), name
    assert fit["input_residual"] < 1e-6


def test_input_branch_raises_the_conductance_forty_times():
    admittance = model_fit.input_network(BRANCH, np.array([1e6, 1e9]))
    assert admittance[0].real == pytest.approx(2.6e-6, rel=0.01)
    assert admittance[1].real / admittance[0].real == pytest.approx(40, rel=0.1)


def test_input_admittance_fit_fails_on_a_negative_or_short_input():
    admittance = model_fit.input_network(BRANCH, FREQUENCY)
    with pytest.raises(model_fit.FitError, match="positive"):
        model_fit.fit_input_admittance(FREQUENCY, admittance.conjugate(), 1e6, 280e6)
    with pytest.raises(model_fit.FitError, match="fewer than 20"):
        model_fit.fit_input_admittance(FREQUENCY, admittance, 1e6, 2e6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_input_admittance(FREQUENCY, admittance[:-1], 1e6, 280e6)


def test_input_admittance_fit_fails_on_a_response_it_cannot_follow():
    # a conductance that steps up tenfold at 50 MHz
    admittance = 2j * np.pi * FREQUENCY * 2e-12 + np.where(FREQUENCY < 50e6, 3e-6, 3e-5)
    with pytest.raises(model_fit.FitError, match="rms error"):
        model_fit.fit_input_admittance(FREQUENCY, admittance, 1e6, 280e6)


def ramp(slope, start=20e-9, height=1.0):
    time = np.linspace(0, 60e-9, 3001)
    rise = np.clip((time - start) * slope, 0, height)
    return time, rise


@pytest.mark.parametrize("slope", [40e6, 80e6])
def test_slew_rate_of_a_ramp(slope):
    time, signal = ramp(slope)
    assert model_fit.slew_rate(time, signal, 20e-9) == pytest.approx(slope, rel=1e-3)
    assert model_fit.slew_rate(time, -signal, 20e-9) == pytest.approx(slope, rel=1e-3)


def test_slew_rate_needs_a_step():
    time, signal = ramp(80e6, height=1e-4)
    with pytest.raises(model_fit.FitError, match="no large step"):
        model_fit.slew_rate(time, signal, 20e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.slew_rate(time[:10], signal[:10], 20e-9)


def test_swing_of_a_sweep_through_both_rails():
    drive = np.linspace(-1, 1, 101)
    outp = 0.6 + 0.5 * np.tanh(4 * drive)
    outn = 0.6 - 0.5 * np.tanh(4 * drive)
    high, low = model_fit.swing(outp, outn, 1.2)
    assert high == pytest.approx(0.6 + 0.5 * np.tanh(4), abs=1e-9)
    assert low == pytest.approx(0.6 - 0.5 * np.tanh(4), abs=1e-9)
    with pytest.raises(model_fit.FitError, match="both rails"):
        model_fit.swing(0.6 + 0.1 * drive, 0.6 - 0.1 * drive + 0.5 * (drive > 0.9), 1.2)


def test_offset_sign():
    # 1 mV at INP over INN holds the output at +0.24 V with a gain of 2400: no offset
    assert model_fit.offset(1e-3, 0.24, 2400.0) == pytest.approx(-0.9e-3)
    assert model_fit.offset(-0.5e-3, 0.0, 2400.0) == pytest.approx(0.5e-3)


def test_common_mode_loop():
    loop = 130 / (1 + 1j * FREQUENCY / 470e3)
    gain, pole = model_fit.fit_common_mode(FREQUENCY, loop)
    assert gain == pytest.approx(130, rel=1e-3)
    assert pole == pytest.approx(470e3, rel=1e-2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_common_mode(FREQUENCY, loop / 1000)


def test_figures_units():
    fit = KNOWN | {"unity_hz": 190e6, "slew_rate": 74e6, "swing_high": 0.06, "swing_low": 0.06,
                   "offset": -0.4e-3, "cin": 2e-12, "gin": 2e-5, "rout": 400.0, "cm_gain": 130.0, "cm_pole_hz": 470e3,
                   "vdd": 1.2, "cin_branch": 0.11e-12, "branch_pole_hz": 130e6, "branch_q": 0.7,
                   "branch_zero_s": -1.3e-9, "cm_offset": -7.2e-3, "half_gain_low": 0.31, "half_gain_high": 0.22,
                   "loss_power_low": 4.2, "loss_power_high": 2.6, "node_pole_hz": 571e3}
    figures = model_fit.figures(fit)
    assert figures["gain_db"] == pytest.approx(67.6, abs=0.05)
    assert figures["pole1_khz"] == pytest.approx(40)
    assert figures["pole2_mhz"] == pytest.approx(150)
    assert figures["zero1_mhz"] == pytest.approx(-93.6, abs=0.1)
    assert figures["zero2_mhz"] == pytest.approx(176.8, abs=0.1)
    assert figures["slew_v_per_us"] == pytest.approx(74)
    assert figures["swing_vpp"] == pytest.approx(2.16)
    assert figures["offset_mv"] == pytest.approx(-0.4)
    assert figures["cin_branch_pf"] == pytest.approx(0.11)
    assert figures["branch_pole_mhz"] == pytest.approx(130)
    assert figures["branch_zero_mhz"] == pytest.approx(-122.4, abs=0.1)
    assert figures["cm_offset_mv"] == pytest.approx(-7.2)
    assert figures["half_gain_low_v"] == pytest.approx(0.31)
    assert figures["half_gain_high_v"] == pytest.approx(0.98)
    assert figures["node_pole_khz"] == pytest.approx(571)


def test_step_response_of_an_exponential():
    time = np.linspace(0, 260e-9, 5201)
    signal = np.where(time > 20e-9, 0.1 * (1 - np.exp(-(time - 20e-9) / 17e-9)), 0)
    result = model_fit.step_response(time, signal, 20e-9, 40e-9)
    assert result.settle == pytest.approx(17e-9 * np.log(100), rel=2e-3)
    # the mean over the last 40 ns lies a little below the record's end, which still rises
    assert result.overshoot_pct < 1e-3
    with pytest.raises(model_fit.FitError):
        model_fit.step_response(time[:10], signal[:10], 20e-9, 40e-9)


# second stage's gain profile

LAW = {"half_gain_low": 0.28, "half_gain_high": 0.22, "loss_power_low": 4.0, "loss_power_high": 2.5}
VDD, SWING_HIGH, SWING_LOW, OPERATING = 1.08, 0.11, 0.1, 0.54


def profile_case(law):
    level = np.linspace(0.12, 0.96, 401)
    limit = (model_fit.limiter_slope(level, VDD, SWING_HIGH, SWING_LOW)
             / model_fit.limiter_slope(OPERATING, VDD, SWING_HIGH, SWING_LOW))
    return level, model_fit.gain_profile(law, level, VDD, SWING_HIGH, SWING_LOW, OPERATING) * limit


def test_loss_equals_the_gain_kept_at_the_half_gain_level():
    # 0.18 V from the low rail; with a power of 4, half the distance loses 16 times the gain kept,
    # a little less for the rounding within 5 mV of the rail
    law = LAW | {"half_gain_high": 0.001}
    at_half = model_fit.stage_loss(law, 0.28, VDD, SWING_HIGH, SWING_LOW)
    nearer = model_fit.stage_loss(law, 0.19, VDD, SWING_HIGH, SWING_LOW)
    assert at_half == pytest.approx(1, rel=1e-3)
    assert nearer == pytest.approx(16, rel=1e-2)


def test_limiter_slope():
    assert model_fit.limiter_slope(0.535, VDD, SWING_HIGH, SWING_LOW) == pytest.approx(1)
    half = (VDD - SWING_HIGH - SWING_LOW) / 2
    for side in (-1, 1):
        assert model_fit.limiter_slope(0.535 + side * 0.7 * half, VDD, SWING_HIGH, SWING_LOW) == pytest.approx(
            (1 + 0.7 ** 12) ** (-13 / 12), rel=1e-9)


@pytest.mark.parametrize("law", [LAW, LAW | {"half_gain_low": 0.2, "half_gain_high": 0.3, "loss_power_high": 5.0}])
def test_gain_profile_fit_returns_a_known_law(law):
    level, share = profile_case(law)
    fit = model_fit.fit_gain_profile(level, share, OPERATING, VDD, SWING_HIGH, SWING_LOW)
    for name, value in law.items():
        assert fit[name] == pytest.approx(value, rel=1e-3), name
    assert fit["profile_residual"] < 1e-6


def test_gain_profile_fit_fails_on_garbled_input():
    level, share = profile_case(LAW)
    share[100] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit_gain_profile(level, share, OPERATING, VDD, SWING_HIGH, SWING_LOW)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_gain_profile(level[:-1], share, OPERATING, VDD, SWING_HIGH, SWING_LOW)
    level, share = profile_case(LAW)
    with pytest.raises(model_fit.FitError, match="too few points"):
        model_fit.fit_gain_profile(level[level > 0.5], share[level > 0.5], OPERATING, VDD, SWING_HIGH, SWING_LOW)
    with pytest.raises(model_fit.FitError, match="outside the swing"):
        model_fit.fit_gain_profile(level, share, 1.0, VDD, SWING_HIGH, SWING_LOW)


def stage_sweep(first_stage_loss=0.0, reverse=False):
    """An open-loop sweep whose second stage is known on each side: a side at output u from the
    operating level needs (u - u^2 + 16 u^3 / 3) / 20 at its first-stage node, so the low side loses more."""
    difference = np.linspace(-0.8, 0.8, 1601)
    outp, outn = 0.54 + difference / 2, 0.54 - difference / 2

    def node(output):
        u = output - 0.54
        return 0.6 - (u - u ** 2 + 16 * u ** 3 / 3) / 20

    firstp, firstn = node(outp), node(outn)
    split = firstn - firstp
    vin = split / 50 + first_stage_loss * split ** 3
    if reverse:
        vin, outp, outn, firstp, firstn = -vin[::-1], outn[::-1], outp[::-1], firstn[::-1], firstp[::-1]
    return vin, outp, outn, firstp, firstn


def side_share(output):
    u = output - 0.54
    return 1 / (1 - 2 * u + 16 * u ** 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_side_profiles_of_a_known_second_stage(reverse):
    level, share, operating = model_fit.side_profiles(*stage_sweep(reverse=reverse))
    assert operating == pytest.approx(0.54, abs=1e-9)
    inside = np.abs(level - 0.54) < 0.3
    assert np.allclose(share[inside], side_share(level[inside]), rtol=2e-3)
    # the low side loses more than the high side at the same distance
    assert side_share(0.34) < side_share(0.74)


def test_side_profiles_lay_the_first_stage_loss_on_both_sides():
    vin, outp, outn, firstp, firstn = stage_sweep(first_stage_loss=4.0)
    level, share, operating = model_fit.side_profiles(vin, outp, outn, firstp, firstn)
    count = outp.size
    whole = np.abs(np.gradient(outp - outn, vin))
    whole_loss = whole[count // 2] / whole - 1
    mean_loss = (1 / share[:count] - 1 + 1 / share[count:] - 1) / 2
    k = np.flatnonzero(np.abs(outp - outn - 0.5) < 1e-3)[0]
    assert mean_loss[k] == pytest.approx(whole_loss[k], rel=1e-3)
    # each side keeps its second stage's part of the loss
    second_p, second_n = 1 / side_share(outp[k]) - 1, 1 / side_share(outn[k]) - 1
    assert (1 / share[k] - 1) / (1 / share[count + k] - 1) == pytest.approx(second_p / second_n, rel=1e-2)
    assert mean_loss[k] > (second_p + second_n) / 2 * 1.05


def test_side_profiles_fail_on_garbled_input():
    vin, outp, outn, firstp, firstn = stage_sweep()
    broken = outp.copy()
    broken[10] = np.nan
    with pytest.raises(model_fit.FitError, match="not finite"):
        model_fit.side_profiles(vin, broken, outn, firstp, firstn)
    with pytest.raises(model_fit.FitError, match="must rise"):
        model_fit.side_profiles(vin[::-1], outp, outn, firstp, firstn)
    with pytest.raises(model_fit.FitError, match="do not cross"):
        model_fit.side_profiles(vin, outp + 1, outn, firstp, firstn)
    with pytest.raises(model_fit.FitError):
        model_fit.side_profiles(vin[:-1], outp, outn, firstp, firstn)


def test_node_pole_of_a_single_pole():
    gain = -88 / (1 + 1j * FREQUENCY / 570e3)
    assert model_fit.node_pole(FREQUENCY, gain) == pytest.approx(570e3, rel=1e-3)
    gain[20] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.node_pole(FREQUENCY, gain)
