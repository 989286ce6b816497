#!/usr/bin/env python3
# ==============================================================================
# track.py                     Tracking and injection transfer functions
# ==============================================================================
"""Tracking and injection transfer functions of the frequency-tracking loop.

The loop is sampled once a reference cycle, z = exp(j 2 pi f / fref). The TDC
turns the timing error into a mean sign with gain G a fine code, the filter
integrates the signs into the fine code, and injection leaves 1 - beta of the
ring's phase error at each reference edge.
"""

import math
import re
import sys

import numpy as np

FREF = 125e6
LATENCY = 1.5
HALF_STEP = 23.0 / 32.0

# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------


def gain_from_change(change, window, step):
    """G from TRACK's measurement: mean-sign change of a +/-step fine step
    over a window of decisions."""
    return change / (window * step)


def gain_from_kbb(kbb_per_ps, fine_ppm, beta, fref=FREF):
    """G from the TDC gain Kbb (mean sign a ps) and the fine gain: a code held
    for one period moves the phase by fine_ppm x Tref, and injection settles
    the error at 1 / beta of that step."""
    return kbb_per_ps * 1e12 * fine_ppm * 1e-6 / fref / beta


def ki_value(shift, half=0):
    """Ki in codes a decision from the GAIN fields: 2^-shift, 23/32 of that
    with the half step."""
    return 2.0 ** -shift * (HALF_STEP if half else 1.0)


def kp_value(kp_log2):
    return 0.0 if kp_log2 is None else 2.0 ** kp_log2


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------


def delay(frequency, fref=FREF):
    """z^-1 at each frequency"""
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fref)


def leaky_phase(frequency, beta, fref=FREF):
    """Phase error a fine code of frequency error, normalised to one at DC:
    beta / (1 - (1 - beta) z^-1)"""
    return beta / (1.0 - (1.0 - beta) * delay(frequency, fref))


def open_loop(frequency, ki, gain, beta, latency=LATENCY, kp=0.0, fref=FREF):
    """L(z) = (Kp + Ki / (1 - z^-1)) x G x beta / (1 - (1 - beta) z^-1) x z^-latency"""
    back = delay(frequency, fref)
    integral = ki / (1.0 - back)
    return (kp + integral) * gain * leaky_phase(frequency, beta, fref) * back ** latency


def tracking(frequency, ki, gain, beta, latency=LATENCY, kp=0.0, fref=FREF):
    """Closed-loop tracking response L / (1 + L)"""
    loop = open_loop(frequency, ki, gain, beta, latency, kp, fref)
    return loop / (1.0 + loop)


def injection(frequency, beta, fref=FREF):
    """The ring's own phase noise as injection leaves it, against the free
    ring: (1 - z^-1) / (1 - (1 - beta) z^-1), a high pass of corner set by beta"""
    back = delay(frequency, fref)
    return (1.0 - back) / (1.0 - (1.0 - beta) * back)


def injection_corner(beta, fref=FREF):
    """-3 dB corner of the injection high pass, in closed form: with
    a = 1 - beta, cos(2 pi f / fref) = (3 - a^2) / (4 - 2 a)"""
    if not 0.0 < beta < 2.0:
        raise ValueError("beta of %g lies outside 0 to 2" % beta)
    a = 1.0 - beta
    cosine = (3.0 - a * a) / (4.0 - 2.0 * a)
    if cosine < -1.0:
        return None
    return fref * math.acos(cosine) / (2.0 * math.pi)


# ------------------------------------------------------------------------------
# Figures of the tracking response
# ------------------------------------------------------------------------------


def _grid(fref):
    return np.geomspace(fref * 1e-6, fref * 0.4999, 1201)


def _first_drop(holds, grid):
    """First frequency of the grid at which holds(f) turns false, refined by
    bisection, or None"""
    flags = holds(grid)
    falls = np.nonzero(~flags)[0]
    if len(falls) == 0 or falls[0] == 0:
        return None
    low, high = grid[falls[0] - 1], grid[falls[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if holds(np.array([middle]))[0]:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(ki, gain, beta, latency=LATENCY, kp=0.0, fref=FREF):
    """Crossover, phase margin, -3 dB bandwidth and peaking of the loop.
    Raises ValueError for a loop without crossover or without phase margin."""
    grid = _grid(fref)

    def loop(f):
        return open_loop(f, ki, gain, beta, latency, kp, fref)

    def closed(f):
        return np.abs(tracking(f, ki, gain, beta, latency, kp, fref))

    crossover = _first_drop(lambda f: np.abs(loop(f)) >= 1.0, grid)
    if crossover is None:
        raise ValueError("the loop gain stays above one up to half the reference rate")
    margin = 180.0 + math.degrees(np.angle(loop(crossover)))
    if margin > 180.0:
        margin -= 360.0
    if margin <= 0.0:
        raise ValueError("phase margin of %.1f degrees at %.4g Hz, the loop is unstable"
                         % (margin, crossover))

    bandwidth = _first_drop(lambda f: closed(f) >= math.sqrt(0.5), grid)
    if bandwidth is None:
        raise ValueError("no -3 dB point below half the reference rate")

    # peak on the grid, then golden section between its neighbours
    best = int(np.argmax(closed(grid)))
    low, high = grid[max(0, best - 1)], grid[min(len(grid) - 1, best + 1)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if closed(a) > closed(b):
            high = b
        else:
            low = a
    peak = closed((low + high) / 2.0)
    peaking = max(0.0, 20.0 * math.log10(peak))

    return {
        "crossover": crossover,
        "crossover_estimate": fref * ki * gain / (2.0 * math.pi),
        "phase_margin": margin,
        "bandwidth": bandwidth,
        "peaking_db": peaking,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
USAGE = ("track.py (--change C --window W --step K | --kbb PER_PS --fine_ppm PPM)"
         " --ki_shift S ?--ki_half 0|1? ?--kp_log2 K? --beta B ?--latency CYCLES? ?--fref HZ?")

KNOWN = ("--change", "--window", "--step", "--kbb", "--fine_ppm", "--ki_shift", "--ki_half",
         "--kp_log2", "--beta", "--latency", "--fref")

NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class UsageError(Exception):
    pass


def _options(arguments):
    if len(arguments) % 2:
        raise UsageError("usage: " + USAGE)
    options = {}
    for key, value in zip(arguments[0::2], arguments[1::2]):
        if key not in KNOWN:
            raise UsageError("unknown option %s (usage: %s)" % (key, USAGE))
        if key in options:
            raise UsageError("option %s given twice" % key)
        options[key] = value
    return options


def _number(options, key, low=None, high=None):
    if key not in options:
        raise UsageError("missing option %s (usage: %s)" % (key, USAGE))
    value = options[key]
    if not NUMBER.match(value):
        raise UsageError("%s must be a number, not '%s'" % (key, value))
    number = float(value)
    if (low is not None and number < low) or (high is not None and number > high):
        raise UsageError("%s of %s lies outside %s to %s" % (key, value, low, high))
    return number


def _integer(options, key, low, high):
    if key not in options:
        raise UsageError("missing option %s (usage: %s)" % (key, USAGE))
    value = options[key]
    if not re.match(r"^[-+]?[0-9]+$", value) or not low <= int(value) <= high:
        raise UsageError("%s must be an integer from %d to %d, not '%s'" % (key, low, high, value))
    return int(value)


def main(arguments):
    options = _options(arguments)
    fref = _number(options, "--fref", 1.0) if "--fref" in options else FREF
    beta = _number(options, "--beta", 0.0, 2.0)
    latency = _number(options, "--latency", 0.0, 10.0) if "--latency" in options else LATENCY

    measured = [key for key in ("--change", "--window", "--step") if key in options]
    modelled = [key for key in ("--kbb", "--fine_ppm") if key in options]
    if measured and modelled:
        raise UsageError("give the measured change or Kbb, not both")
    if modelled or not measured:
        kbb = _number(options, "--kbb", 0.0)
        fine_ppm = _number(options, "--fine_ppm", 0.0)
        if not (kbb > 0.0 and fine_ppm > 0.0 and beta > 0.0):
            raise UsageError("Kbb, the fine gain and beta must be positive")
        gain = gain_from_kbb(kbb, fine_ppm, beta, fref)
    else:
        change = _number(options, "--change", 0.0)
        window = _integer(options, "--window", 1, 1 << 16)
        step = _integer(options, "--step", 1, 1 << 10)
        if not (change > 0.0 and beta > 0.0):
            raise UsageError("the change and beta must be positive")
        gain = gain_from_change(change, window, step)

    shift = _integer(options, "--ki_shift", 0, 30)
    half = _integer(options, "--ki_half", 0, 1) if "--ki_half" in options else 0
    kp_log2 = _integer(options, "--kp_log2", -30, 0) if "--kp_log2" in options else None

    result = figures(ki_value(shift, half), gain, beta, latency, kp_value(kp_log2), fref)
    return [
        "track_bw_mhz = %.4f" % (result["bandwidth"] / 1e6),
        "peaking_db = %.3f" % result["peaking_db"],
        "track_crossover_mhz = %.4f" % (result["crossover"] / 1e6),
    ]


if __name__ == "__main__":
    try:
        lines = main(sys.argv[1:])
    except (UsageError, ValueError) as error:
        sys.stderr.write("track.py: %s\n" % error)
        sys.exit(1)
    print("\n".join(lines))
