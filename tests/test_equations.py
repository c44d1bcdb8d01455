# Design equations against hand calculations

import math

import pytest

from ilistack import equations

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The thesis's figures of Appendix B: kT/q of 25.9 mV, I_SC of 35 nA, V_SP of 125 mV
THESIS_THERMAL = 0.0259
THESIS_TEMPERATURE = THESIS_THERMAL * CHARGE / BOLTZMANN - 273.15
N_P, N_N = 1.36, 1.16
ISC = 35e-9
VSP = 0.125


# Hand calculations

def test_thermal_voltage_at_27_c():
    print(f"kT/q at 27 C is {1000 * equations.thermal_voltage(27):.4f} mV")
    assert equations.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert equations.thermal_voltage(THESIS_TEMPERATURE) == pytest.approx(THESIS_THERMAL, rel=1e-12)


def test_slope_factor_from_b1():
    # 35 nA / (1.02 uS x 25.9 mV)
    assert equations.slope_factor(ISC, 1.02e-6, THESIS_TEMPERATURE) == pytest.approx(1.3249, rel=1e-4)


def test_short_circuit_current():
    # 1 nA x exp(125 / (1.36 x 25.9))
    assert equations.short_circuit_current(1e-9, VSP, N_P, THESIS_TEMPERATURE) == pytest.approx(34.77e-9, rel=1e-3)


def test_ota_gm_from_the_thesis_inputs():
    # 35 nA / 25.9 mV x (1/1.36 + 1/1.16). The thesis prints 2.22 uS, since its
    # (B.2) and (B.3) round gm_p and gm_n up to 1.02 uS and 1.20 uS.
    gm = equations.ota_gm(ISC, N_P, N_N, THESIS_TEMPERATURE)
    print(f"Gm {gm * 1e6:.4f} uS by hand from the thesis's inputs")
    assert gm == pytest.approx(2.1586e-6, rel=1e-4)


def test_ota_gain_of_b32():
    # 2.22 uS / (3 x 18.91 nS). The thesis prints 39.20.
    gain = equations.ota_gain(1.02e-6, 1.20e-6, 9.46e-9, 9.45e-9)
    assert gain == pytest.approx(39.133, rel=1e-4)
    assert gain == pytest.approx(39.20, rel=0.005)


def test_ota_output_current_at_50_mv():
    # 70 nA x (sinh(50 / (2 x 1.36 x 25.9)) + sinh(50 / (2 x 1.16 x 25.9)))
    assert equations.ota_output_current(0.05, ISC, N_P, N_N, THESIS_TEMPERATURE) == pytest.approx(119.17e-9, rel=1e-3)


def test_ota_output_current_is_odd_with_the_sign_of_vid():
    up = equations.ota_output_current(0.03, ISC, N_P, N_N, 27)
    down = equations.ota_output_current(-0.03, ISC, N_P, N_N, 27)
    assert up > 0
    assert down == pytest.approx(-up, rel=1e-12)


def test_ota_output_current_slope_is_gm():
    step = 1e-6
    slope = (equations.ota_output_current(step, ISC, N_P, N_N, 27)
             - equations.ota_output_current(-step, ISC, N_P, N_N, 27)) / (2 * step)
    assert slope == pytest.approx(equations.ota_gm(ISC, N_P, N_N, 27), rel=1e-6)


def test_hd3_at_the_thesis_peak():
    # 0.64995 x (18.8 / 25.9)^2 / 96, about 0.357%, not the 0.1% the thesis quotes
    hd3 = equations.hd3(0.0188, N_P, N_N, THESIS_TEMPERATURE)
    print(f"HD3 {100 * hd3:.4f}% at 18.8 mV by hand")
    assert hd3 == pytest.approx(3.5672e-3, rel=1e-4)


def test_cmrr_and_psrr_of_b33_and_b34():
    # The thesis prints 80.41 and 160.58 for an offset of 0.40 mV
    cmrr = equations.cmrr(0.4e-3, N_P, N_N, THESIS_TEMPERATURE)
    psrr = equations.psrr(0.4e-3, N_P, N_N, THESIS_TEMPERATURE)
    assert cmrr == pytest.approx(80.564, rel=1e-4)
    assert psrr == pytest.approx(2 * cmrr, rel=1e-12)
    assert cmrr == pytest.approx(80.41, rel=0.005)
    assert psrr == pytest.approx(160.58, rel=0.005)


# Slope factors in both orders

def test_inverter_output_current_takes_n_p_and_n_n_in_their_places():
    # 35 nA x (exp(50 / (1.36 x 25.9)) - exp(-50 / (1.16 x 25.9))), and the same with the two swapped
    below = equations.inverter_output_current(VSP - 0.05, VSP, ISC, N_P, N_N, THESIS_TEMPERATURE)
    swapped = equations.inverter_output_current(VSP - 0.05, VSP, ISC, N_N, N_P, THESIS_TEMPERATURE)
    print(f"output current 50 mV below V_SP: {below * 1e9:.2f} nA, {swapped * 1e9:.2f} nA with n swapped")
    assert below == pytest.approx(138.10e-9, rel=1e-3)
    assert swapped == pytest.approx(176.39e-9, rel=1e-3)


def test_inverter_output_current_is_zero_at_the_switching_point_and_changes_sign():
    assert equations.inverter_output_current(VSP, VSP, ISC, N_P, N_N, 27) == 0
    assert equations.inverter_output_current(VSP - 0.01, VSP, ISC, N_P, N_N, 27) > 0
    assert equations.inverter_output_current(VSP + 0.01, VSP, ISC, N_P, N_N, 27) < 0


def test_inverter_output_current_above_the_switching_point_mirrors_the_swapped_one():
    above = equations.inverter_output_current(VSP + 0.05, VSP, ISC, N_P, N_N, THESIS_TEMPERATURE)
    assert above == pytest.approx(-176.39e-9, rel=1e-3)


@pytest.mark.parametrize("name, call", [
    ("ota_output_current", lambda n_p, n_n: equations.ota_output_current(0.04, ISC, n_p, n_n, 27)),
    ("ota_gm", lambda n_p, n_n: equations.ota_gm(ISC, n_p, n_n, 27)),
    ("hd3", lambda n_p, n_n: equations.hd3(0.015, n_p, n_n, 27)),
    ("cmrr", lambda n_p, n_n: equations.cmrr(1e-3, n_p, n_n, 27)),
    ("psrr", lambda n_p, n_n: equations.psrr(1e-3, n_p, n_n, 27)),
])
def test_symmetric_equations_are_unchanged_when_the_slope_factors_swap(name, call):
    print(f"{name} with n_p and n_n in both orders")
    assert call(N_P, N_N) == pytest.approx(call(N_N, N_P), rel=1e-12)
    assert call(N_P, N_N) != pytest.approx(call(N_P, N_P), rel=1e-3)


def test_gain_takes_each_conductance_in_its_place():
    assert equations.ota_gain(1e-6, 2e-6, 10e-9, 20e-9) == pytest.approx(equations.ota_gain(2e-6, 1e-6, 20e-9, 10e-9))
    assert equations.ota_gain(1e-6, 2e-6, 10e-9, 20e-9) == pytest.approx(3e-6 / 90e-9)


# Inputs refused

@pytest.mark.parametrize("call", [
    lambda: equations.ota_gm(0, N_P, N_N, 27),
    lambda: equations.ota_gm(ISC, -1.3, N_N, 27),
    lambda: equations.ota_gm(ISC, N_P, math.nan, 27),
    lambda: equations.ota_gm(ISC, N_P, math.inf, 27),
    lambda: equations.ota_gm(ISC, True, N_N, 27),
    lambda: equations.ota_gm("35n", N_P, N_N, 27),
    lambda: equations.ota_gm(ISC, N_P, N_N, None),
    lambda: equations.ota_gm(ISC, N_P, N_N, -273.15),
    lambda: equations.slope_factor(ISC, 0, 27),
    lambda: equations.short_circuit_current(-1e-9, VSP, N_P, 27),
    lambda: equations.inverter_output_current(math.nan, VSP, ISC, N_P, N_N, 27),
    lambda: equations.ota_output_current("10m", ISC, N_P, N_N, 27),
    lambda: equations.ota_gain(1e-6, 1e-6, 0, 1e-9),
    lambda: equations.hd3(0, N_P, N_N, 27),
    lambda: equations.cmrr(0, N_P, N_N, 27),
    lambda: equations.psrr(-1e-3, N_P, N_N, 27),
])
def test_bad_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
