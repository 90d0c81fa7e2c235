"""Read noise after CDS: the bus's own noise through the bus pole, and kT/C of the hold capacitors."""

import math

from .settling import ModelError, positive

BOLTZMANN = 1.380649e-23


def cds_weight(frequency, interval):
    return 4 * math.sin(math.pi * frequency * interval) ** 2


def bus_filter(frequency, tau):
    return 1 / (1 + (2 * math.pi * frequency * tau) ** 2)


def cds_noise(frequencies, density, tau, interval):
    """Mean-square CDS noise (V^2) of a density (V^2/Hz) at the bus before its capacitance filters it."""
    positive(tau=tau, interval=interval)
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise ModelError("a spectrum needs as many densities as frequencies, and at least two")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ModelError("the frequencies of a spectrum must rise")
    if any(math.isnan(value) or value < 0 for value in density):
        raise ModelError("a noise density must be a number no less than zero")
    weighted = [value * bus_filter(frequency, tau) * cds_weight(frequency, interval)
                for frequency, value in zip(frequencies, density)]
    return sum(0.5 * (weighted[index] + weighted[index + 1]) * (frequencies[index + 1] - frequencies[index])
               for index in range(len(frequencies) - 1))


def resistor_density(resistance, temperature):
    """4kTR, the white density of an on switch in series with the bus."""
    positive(resistance=resistance)
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


def ktc(capacitance, temperature):
    """kT/C of the two hold capacitors, which CDS adds."""
    positive(capacitance=capacitance)
    return 2 * BOLTZMANN * (temperature + 273.15) / capacitance
