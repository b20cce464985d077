"""Read-path failure probability"""

import math

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

LN10 = math.log(10.0)


def split_rate(read_current, bitline_capacitance):
    """Bitline split rate r = I_read / C_BL, in V/s"""
    if read_current <= 0 or bitline_capacitance <= 0:
        raise ValueError("read current and bitline capacitance must be positive")
    return read_current / bitline_capacitance


def split_at_sense(rate, sense_time, onset=0.0):
    """Split at SAE, dV = r * (t_ws - t_on), none before the onset"""
    return rate * np.maximum(np.asarray(sense_time, dtype=float) - onset, 0.0)


def onset_time(rate, sense_time, split):
    """Onset t_on that puts the split measured at t_ws on the line r * (t - t_on)"""
    if rate <= 0 or split <= 0:
        raise ValueError("split rate and measured split must be positive")
    return sense_time - split / rate


def total_sigma(offset_sigma, noise_sigma):
    """Offset spread and input-referred noise, added in power"""
    if offset_sigma < 0 or noise_sigma < 0:
        raise ValueError("sigmas must not be negative")
    sigma = math.hypot(offset_sigma, noise_sigma)
    if sigma == 0:
        raise ValueError("total sigma is zero")
    return sigma


def log_failure_probability(split, offset_mean, sigma, required=0.0):
    """Natural log of the failure probability of one bit.

    A stored 1 puts BL above BLB by dV, and the amplifier sees dV less its
    offset. The bit fails when what it sees falls below the split dV_min
    that resolves SO in time for the data-out register, and a stored 0
    likewise with the sign of dV turned. Both are equally likely:
    pfail = 0.5 * [Phi(-(dV - mu - dV_min)/sigma) + Phi(-(dV + mu - dV_min)/sigma)].
    With dV_min = 0 only a wrong decision counts.
    """
    split = np.asarray(split, dtype=float)
    high = norm.logsf((split - offset_mean - required) / sigma)
    low = norm.logsf((split + offset_mean - required) / sigma)
    return math.log(0.5) + np.logaddexp(high, low)


def failure_probability(split, offset_mean, sigma, required=0.0):
    """pfail per bit; may round to zero below about 1e-308, see log10_failure_probability"""
    return np.exp(log_failure_probability(split, offset_mean, sigma, required))


def log10_failure_probability(split, offset_mean, sigma, required=0.0):
    return log_failure_probability(split, offset_mean, sigma, required) / LN10


def format_probability(log10_value):
    """Write 10**log10_value in e-notation even where a float would underflow"""
    exponent = math.floor(log10_value)
    mantissa = 10.0 ** (log10_value - exponent)
    if mantissa >= 9.995:
        mantissa /= 10.0
        exponent += 1
    return f"{mantissa:.2f}e{exponent:+03d}"


def pfail_against_time(rate, offset_mean, sigma, times, required=0.0, onset=0.0):
    splits = split_at_sense(rate, times, onset)
    return log10_failure_probability(splits, offset_mean, sigma, required)


def pfail_against_supply(read_currents, bitline_capacitance, sense_time, offset_mean, sigma, required=0.0,
                         onset=0.0):
    rates = np.asarray(read_currents, dtype=float) / bitline_capacitance
    return log10_failure_probability(rates * max(sense_time - onset, 0.0), offset_mean, sigma, required)


def sense_time_for(rate, offset_mean, sigma, log10_goal, required=0.0, onset=0.0):
    """Shortest t_ws at which pfail falls to 10**log10_goal"""
    def excess(sense_time):
        split = float(split_at_sense(rate, sense_time, onset))
        return float(log10_failure_probability(split, offset_mean, sigma, required)) - log10_goal

    start = max(onset, 0.0)
    if excess(start) <= 0:
        return start
    longest = start + (abs(offset_mean) + required + 60 * sigma) / rate
    return brentq(excess, start, longest, xtol=1e-16, rtol=1e-10)
