import numpy as np
from scipy.optimize import brentq

# COIL MODEL (spice/coil.lib)
HALF_INDUCTANCE = 225e-12
HALF_RESISTANCE = 2.01
WINDING_TC1 = 3.53e-3  # 1/K, the kit's metal resistor
OXIDE_CAPACITANCE = 10e-15
SUBSTRATE_RESISTANCE = 500.0
QUALITY = 10.0
CENTRE_GHZ = 16.0
TOP_GHZ = 17.4

# MEASURED ON VCO_CORE AT TT
# Differential tank capacitance at code 0 and vtune 2.0 V from the ac run of vco_core with its
# base-node loads, less the 32.5 fF fixed capacitor CF that the 450 pH choice added.
FIXED_CAPACITANCE = 183.79e-15 - 32.5e-15
# Differential tank amplitude at tt (code 0, vtune 2.0 V) of the VCO bench, where the fast corner
# reached Vce = 1.56 V and Vbc = 0.33 V, with the 2.3 mA tail.
AMPLITUDE_LIMIT = 0.76
TAIL_CURRENT = 2.3e-3


# TANK LOSS

def parallel_resistance(inductance, quality, frequency):
    """Rp = w0 L (QL^2 + 1) / QL."""
    omega = 2 * np.pi * frequency
    return omega * inductance * (quality ** 2 + 1) / quality


def tank_loss(inductance, quality, frequency):
    """1/Rp ~ QL / (w0 L (QL^2 + 1))."""
    return 1 / parallel_resistance(inductance, quality, frequency)


# PI MODEL

def differential_impedance(frequency, half_inductance, half_resistance,
                           oxide=OXIDE_CAPACITANCE, substrate=SUBSTRATE_RESISTANCE):
    omega = 2 * np.pi * frequency
    winding = 2 * (1j * omega * half_inductance + half_resistance)
    branch = 1 / (1 / (1j * omega * oxide) + substrate)
    return 1 / (1 / winding + branch / 2)


def coil_quality(frequency, half_inductance, half_resistance, **substrate):
    impedance = differential_impedance(frequency, half_inductance, half_resistance, **substrate)
    return impedance.imag / impedance.real


def half_resistance_for(quality, frequency, half_inductance, **substrate):
    return brentq(lambda resistance: coil_quality(frequency, half_inductance, resistance, **substrate) - quality,
                  1e-3, 100.0)


# CHOICE OF L

def capacitance_limit(fixed_capacitance, top_frequency):
    """Largest L whose fixed capacitance alone still reaches the top of the band."""
    return 1 / ((2 * np.pi * top_frequency) ** 2 * fixed_capacitance)


def amplitude_limit(amplitude, tail_current, quality, frequency):
    """Largest L whose Rp keeps a switching pair at the allowed differential amplitude (2/pi) I Rp."""
    resistance = np.pi * amplitude / (2 * tail_current)
    omega = 2 * np.pi * frequency
    return resistance * quality / (omega * (quality ** 2 + 1))


def main():
    by_capacitance = capacitance_limit(FIXED_CAPACITANCE, TOP_GHZ * 1e9)
    by_amplitude = amplitude_limit(AMPLITUDE_LIMIT, TAIL_CURRENT, QUALITY, CENTRE_GHZ * 1e9)
    chosen = 2 * HALF_INDUCTANCE
    resistance = half_resistance_for(QUALITY, CENTRE_GHZ * 1e9, HALF_INDUCTANCE)
    print(f"l_capacitance_limit_ph = {by_capacitance * 1e12:.0f}")
    print(f"l_amplitude_limit_ph = {by_amplitude * 1e12:.0f}")
    print(f"l_chosen_ph = {chosen * 1e12:.0f}")
    print(f"rp_chosen_ohm = {parallel_resistance(chosen, QUALITY, CENTRE_GHZ * 1e9):.0f}")
    print(f"half_resistance_ohm = {resistance:.3f}")


if __name__ == "__main__":
    main()
