"""The channel's gain, settling and noise from its block parameters."""

import math

import numpy as np

from model import window

TOP_CODE = 31
PHASE = 70e-9
TEST_STEP = 0.6
REFERENCE_STEP = 0.3
LEVELS = ("dark", "signal")


# trim string and filter

def bit_sum(code, values, series):
    """A quantity of the string at any code from its value at code 0 and at each one-bit code.

    Every segment of the string and its bypass switch are in series, so each set bit brings its own change.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside the 5-bit trim")
    codes = values["codes"]
    base = series[codes.index(0)]
    return base + sum(series[codes.index(1 << bit)] - base for bit in range(5) if code >> bit & 1)


def time_constant(code, values, level):
    """tau(code) of the filter at one pixel level."""
    tau = bit_sum(code, values, [values["phase_s"] / lam for lam in values[f"lambda_{level}"]])
    if tau <= 0:
        raise ValueError(f"the bit shares of tau leave none at code {code}")
    return tau


def ratio(code, values, level="signal"):
    """lambda = T1/tau."""
    return values["phase_s"] / time_constant(code, values, level)


def held(level_v, lam, pedestal, injection):
    """The filter node as the window switch leaves it.

    It charges towards the follower's level from pedestal times that level, where the reset switch's
    divider against the string and its release step leave it, and the window switch adds injection times
    the charged value as it opens.
    """
    return level_v * (1 - (1 - pedestal) * math.exp(-lam)) * (1 + injection)


def levels(values):
    dark = values["level_dark_v"]
    return {"dark": dark, "signal": dark - values["a_sfn"] * values["pixel_step_v"]}


def filter_state(code, values):
    """(level, lambda, pedestal, injection) of the filter at the dark and signal levels."""
    return {level: (volts, ratio(code, values, level), bit_sum(code, values, values[f"pedestal_{level}"]),
                    bit_sum(code, values, values[f"injection_{level}"]))
            for level, volts in levels(values).items()}


def filter_gain(code, values):
    """Held filter step per volt of follower step, (1 - e^-lambda) once pedestal, injection and feedthrough vanish.

    The test pixel's edges come while the window switch is open, so each one reaches the held node through
    the switch: the fall lowers the reference and the return raises the signal, and both shrink the step.
    """
    state = filter_state(code, values)
    dark, signal = (held(*state[level]) for level in LEVELS)
    return (dark - signal) / (state["dark"][0] - state["signal"][0]) - 2 * values["feedthrough"]


# settling at the sampling instants

def follower_load(values):
    """The PMOS follower's load in the signal phase: Ccl in series with Csh and the clamp node's own."""
    rest = values["csh_f"] + values["cp_f"]
    return values["ccl_f"] * rest / (values["ccl_f"] + rest)


def held_slope(code, values):
    """Slope of the held step's filter node at the end of the window, relative to the step."""
    state = filter_state(code, values)
    slopes, steps = [], []
    for level in LEVELS:
        volts, lam, pedestal, injection = state[level]
        tau = values["phase_s"] / lam
        slopes.append(volts * (1 - pedestal) * math.exp(-lam) / tau)
        steps.append(held(volts, lam, pedestal, injection))
    return (slopes[0] - slopes[1]) / (steps[0] - steps[1])


def settling(code, values):
    """Relative errors of the follower output as sh opens and of the buffer output at the ADC's sample.

    Only the signal phase carries the test step, so only its residues enter the gain. Each stage lags the
    held filter node by its time constant times the node's last slope, and the lag decays from the hold on.
    """
    slope = held_slope(code, values)
    tau_sfp = values["r_sfp_ohm"] * follower_load(values)
    tau_buf = values["tau_buf_s"]
    return {
        "sfp": tau_sfp * slope * math.exp(-values["settle_s"] / tau_sfp),
        "buffer": tau_buf * slope * math.exp(-(values["settle_s"] + values["sample_s"]) / tau_buf),
    }


# gain and the trim search

def after_filter(values):
    """A_sfp k_cl (1 + k_hold) A_buf, with the hold switch's injection k_hold."""
    return values["a_sfp"] * values["k_cl"] * (1 + values["hold_injection"]) * values["a_buf"]


def gain(code, values):
    """G = A_sfn (1 - e^-lambda, with pedestal and injection) A_sfp k_cl (1 + k_hold) A_buf, less the settling residues."""
    residues = settling(code, values)
    return values["a_sfn"] * filter_gain(code, values) * after_filter(values) * (1 - sum(residues.values()))


def search(values):
    """The start-up trim's search: the largest code whose 0.6 V step gives no more than the 0.3 V reference.

    Gain rises with code, so bit by bit from the top a trial code is kept when its step stays at or under
    the reference, as the calibration logic decides. The logic sets each trial code 100 ns before the bit's
    dark pixel and compares that pixel with the test pixel after it, so both run on the settled trial code
    and the step compared is the trial code's own gain times the test step.
    """
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if gain(trial, values) * TEST_STEP <= REFERENCE_STEP:
            code = trial
    return code


# noise, input-referred

def kt(temp_c):
    return window.BOLTZMANN * window.kelvin(temp_c)


def filter_variance(temp_c, cf):
    """Filter resistor, window and reset switches over both phases, at the filter node: 2kT/Cf."""
    return 2 * kt(temp_c) / cf


def clamp_variance(temp_c, ccl, csh, cp):
    return kt(temp_c) / (ccl + csh + cp)


def hold_variance(temp_c, ccl, csh, cp):
    return kt(temp_c) * (ccl + cp) / (csh * (ccl + csh + cp))


def window_variance(frequency, density, lam, phase, spacing):
    """Noise of one-sided density (V^2/Hz on a frequency list) at the filter input, through both reset-RC windows.

    Referred back to the filter input by 1 - e^-lambda, as the closed form for white noise is written.
    """
    held_variance = window.windowed_variance(frequency, density, phase / lam, phase, spacing)
    return held_variance / (1 - math.exp(-lam)) ** 2


def input_noise(values, lam, phase, spacing, code):
    """Input-referred noise terms (V^2) at ratio lam and phase T1, with the pedestal and injection of code.

    The input follower's noise is white at the parameter file's density. The PMOS follower's two samples
    come as one variance at the hold node, summed as the noise bench sums them, and the buffer's noise is
    its own into the ADC load.
    """
    # noise is a small step about the levels, so it sees the filter's incremental gain between them, as the
    # test step does; the pedestal and injection are fractions of the level and change with it
    state = filter_state(code, values)
    dark, signal = (held(state[level][0], lam, *state[level][2:]) for level in LEVELS)
    to_filter = values["a_sfn"] * (dark - signal) / (state["dark"][0] - state["signal"][0])
    to_hold = to_filter * values["a_sfp"] * values["k_cl"] * (1 + values["hold_injection"])
    to_output = to_hold * values["a_buf"]
    temp_c, cf, ccl, csh, cp = (values[key] for key in ("temp_c", "cf_f", "ccl_f", "csh_f", "cp_f"))
    white = (np.array([1e3, 1e11]), np.full(2, values["sfn_density_v2hz"]))
    return {
        "filter": filter_variance(temp_c, cf) / to_filter ** 2,
        "sfn": window_variance(*white, lam, phase, spacing) * ((1 - math.exp(-lam)) / to_filter) ** 2,
        "sfp": values["sfp_variance_v2"] / to_hold ** 2,
        "clamp": clamp_variance(temp_c, ccl, csh, cp) / to_hold ** 2,
        "hold": hold_variance(temp_c, ccl, csh, cp) / to_hold ** 2,
        "buffer": values["buffer_variance_v2"] / to_output ** 2,
    }


def input_rms(terms):
    return math.sqrt(sum(terms.values()))
