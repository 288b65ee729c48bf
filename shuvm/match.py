import numpy as np

from .checks import finite_array

REFERENCE_OHM = 100.0


def input_impedance(inputs, source_volts=1.0, source_ohm=REFERENCE_OHM):
    """Differential input impedance from the voltage across the input pins, driven through a source of the given
    open-circuit voltage and resistance."""
    values = np.asarray(inputs, dtype=complex)
    finite_array(values.real.ravel(), "input voltage (real part)")
    finite_array(values.imag.ravel(), "input voltage (imaginary part)")
    if np.any(values == source_volts):
        raise ValueError("the input voltage equals the source voltage, so no current flows")
    return source_ohm * values / (source_volts - values)


def s11(impedance, reference_ohm=REFERENCE_OHM):
    values = np.asarray(impedance, dtype=complex)
    finite_array(values.real.ravel(), "impedance (real part)")
    finite_array(values.imag.ravel(), "impedance (imaginary part)")
    return (values - reference_ohm) / (values + reference_ohm)


def s11_db(impedance, reference_ohm=REFERENCE_OHM):
    magnitude = np.abs(s11(impedance, reference_ohm))
    if np.any(magnitude == 0):
        raise ValueError("the input is matched exactly, so S11 has no value in dB")
    return 20 * np.log10(magnitude)
