"""Noise of the reset-RC correlated double sampler: the filter's sampling window and its closed forms."""

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def white_closed_form(density, ratio, phase):
    """Input-referred variance of both phases for white noise of one-sided density (V^2/Hz) at the filter input.

    ratio is lambda = T1/tau and phase is T1 in seconds.
    """
    decay = np.exp(-ratio)
    return density * ratio * (1 + decay) / (2 * phase * (1 - decay))


def window_power(frequency, tau, phase, spacing):
    """|H(f)|^2 of the difference of two reset-RC windows, spacing apart, at the filter output.

    Each phase starts from an emptied capacitor and integrates for T1 = phase through e^(-t/tau).
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    decay = np.exp(-phase / tau)
    single = np.abs(1 - decay * np.exp(1j * omega * phase)) ** 2 / (1 + (omega * tau) ** 2)
    return single * 2 * (1 - np.cos(omega * spacing))


def grid(low=1e3, high=1e11):
    """A frequency grid fine enough for the window's ripple of period 1/spacing."""
    return np.unique(np.concatenate([np.logspace(np.log10(low), 7, 4000), np.arange(1e7, high, 2e5)]))


def windowed_variance(frequency, density, tau, phase, spacing):
    """Variance at the filter output of both phases for a one-sided density given on a frequency list."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("a noise spectrum needs matching frequency and density lists of two or more points")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise spectrum needs rising frequencies and finite, non-negative densities")
    fine = grid(frequency[0], frequency[-1])
    level = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.trapezoid(level * window_power(fine, tau, phase, spacing), fine)


def integrated(frequency, density):
    """Total variance of a one-sided density."""
    return np.trapezoid(np.asarray(density, dtype=float), np.asarray(frequency, dtype=float))
