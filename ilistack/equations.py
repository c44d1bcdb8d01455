# Weak-inversion models of the Nauta OTA

import math
from numbers import Real

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def thermal_voltage(temperature):
    """Return kT/q in volts at a temperature in degrees C."""
    kelvin = _number("temperature", temperature) + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature} C is at or below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def slope_factor(current, gm, temperature):
    """Return the slope factor n = I / (gm kT/q), from g_m = q I / (n k T) (thesis, eq. B.1)."""
    return _positive("current", current) / (_positive("gm", gm) * thermal_voltage(temperature))


def short_circuit_current(zero_gate_current, vsp, n, temperature):
    """Return the inverter's short-circuit current (eq. 2.4a with the pfet's figures, 2.4b with the nfet's).

    zero_gate_current is I_D0 (W/L), the device's saturated current with no
    gate-source voltage (eq. 2.1), and vsp the switching point, which is also
    the gate-source voltage of each device there.
    """
    base = _positive("zero_gate_current", zero_gate_current)
    exponent = _number("vsp", vsp) / (_positive("n", n) * thermal_voltage(temperature))
    return base * math.exp(exponent)


def inverter_output_current(vi, vsp, isc, n_p, n_n, temperature):
    """Return the inverter's output current I_p - I_n at input vi (eq. 2.5).

    The current flows out of the output into its load, so it is positive
    below the switching point.
    """
    thermal = thermal_voltage(temperature)
    step = _number("vsp", vsp) - _number("vi", vi)
    isc = _positive("isc", isc)
    return isc * (math.exp(step / (_positive("n_p", n_p) * thermal))
                  - math.exp(-step / (_positive("n_n", n_n) * thermal)))


def ota_output_current(vid, isc, n_p, n_n, temperature):
    """Return the OTA's differential output current in sinh form (eq. 3.2).

    The current is the one into the output driven by the inverter of the
    lower input less the one into the other output, so it has the sign of
    vid. Appendix A.3 of the thesis drops the sign of the exponents between
    (A.6) and (A.7), and its (3.2) holds in this sense.
    """
    thermal = thermal_voltage(temperature)
    vid = _number("vid", vid)
    return 2 * _positive("isc", isc) * (math.sinh(vid / (2 * _positive("n_p", n_p) * thermal))
                                        + math.sinh(vid / (2 * _positive("n_n", n_n) * thermal)))


def ota_gm(isc, n_p, n_n, temperature):
    """Return the OTA's differential transconductance at zero input (eq. 3.4)."""
    return (_positive("isc", isc) / thermal_voltage(temperature)
            * (1 / _positive("n_p", n_p) + 1 / _positive("n_n", n_n)))


def ota_gain(gm_p, gm_n, go_p, go_n):
    """Return the OTA's open-loop DC gain in V/V, a third of one inverter's (eqs. 3.6 and 3.7)."""
    transconductance = _positive("gm_p", gm_p) + _positive("gm_n", gm_n)
    return transconductance / (3 * (_positive("go_p", go_p) + _positive("go_n", go_n)))


def _power_ratio(n_p, n_n, power):
    """Return (1/n_p^power + 1/n_n^power) / (1/n_p + 1/n_n)."""
    n_p, n_n = _positive("n_p", n_p), _positive("n_n", n_n)
    return (n_p ** -power + n_n ** -power) / (1 / n_p + 1 / n_n)


def hd3(peak, n_p, n_n, temperature):
    """Return the third harmonic of the differential output current over its fundamental (eq. 3.12b).

    peak is the peak differential input, and the result is a fraction, not a
    percentage.
    """
    scaled = _positive("peak", peak) / thermal_voltage(temperature)
    return _power_ratio(n_p, n_n, 3) * scaled ** 2 / 96


def cmrr(offset, n_p, n_n, temperature):
    """Return the common-mode rejection ratio in V/V for an input offset (eq. 3.13)."""
    scaled = _positive("offset", offset) / thermal_voltage(temperature)
    return 1 / (scaled * _power_ratio(n_p, n_n, 2))


def psrr(offset, n_p, n_n, temperature):
    """Return the supply rejection ratio in V/V for an input offset (eq. 3.14)."""
    scaled = _positive("offset", offset) / (2 * thermal_voltage(temperature))
    return 1 / (scaled * _power_ratio(n_p, n_n, 2))
