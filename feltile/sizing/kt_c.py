import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def ktc_uv(capacitance, temp_c):
    """rms voltage in uV of the kT/C noise sampled on a capacitance in F."""
    if not capacitance > 0:
        raise ValueError(f"capacitance must be positive, not {capacitance!r}")
    if not temp_c > -KELVIN:
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance)
