"""The balance-point search and the fit of tcq = a - tau ln(dt - dt0)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import MetaError


class FitError(MetaError):
    """The offsets do not follow tcq = a - tau ln(dt - dt0), so no tau is given."""

    def __init__(self, message, rms_share=None):
        super().__init__(message)
        self.rms_share = rms_share

# offsets past the balance point as powers of ten, in s
FIT_EXPONENTS = (12, 12.5, 13, 13.5, 14, 14.5, 15)
CHECK_EXPONENTS = (12.75, 14.25)
MAX_RMS_SHARE = 0.05

# the fit works in fs and ps, where its three parameters are of one order
FS = 1e-15
PS = 1e-12


def fit_offsets(dt0):
    return [dt0 + 10.0**-exponent for exponent in FIT_EXPONENTS]


def check_offsets(dt0):
    return [dt0 + 10.0**-exponent for exponent in CHECK_EXPONENTS]


def bisect(decide, low, high, steps):
    """Narrow [low, high] to the offset where decide turns from False to True.

    decide(high) must be True and decide(low) False, so both ends are run first.
    """
    if not low < high:
        raise MetaError(f"bracket {low:.4g} to {high:.4g} s is empty")
    if not decide(high):
        raise MetaError(f"the cell does not capture at the bracket's upper end, "
                        f"{high / PS:.1f} ps")
    if decide(low):
        raise MetaError(f"the cell already captures at the bracket's lower end, "
                        f"{low / PS:.1f} ps")
    return narrow(decide, low, high, steps)


def narrow(decide, low, high, steps):
    """Halve a bracket whose ends are already known to decide False and True."""
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


@dataclass(frozen=True)
class Fit:
    a: float        # s, for offsets in s
    tau: float      # s
    dt0: float      # s
    rms: float      # s

    def tcq(self, dt):
        return self.a - self.tau * math.log(dt - self.dt0)

    @property
    def t0(self):
        """The offset from balance at which the fitted clock-to-Q reaches zero."""
        return math.exp(self.a / self.tau)


def check_rms(rms, tau):
    if not tau > 0:
        raise FitError(f"clock-to-Q does not grow towards the balance point "
                        f"(tau {tau / PS:.3g} ps)")
    if rms > MAX_RMS_SHARE * tau:
        raise FitError(f"the fit's RMS residual of {rms / PS:.2f} ps is "
                       f"{100 * rms / tau:.1f}% of tau, over {100 * MAX_RMS_SHARE:g}%",
                       rms / tau)


def fit(offsets, delays, seed):
    """Least-squares fit of a, tau and dt0 to clock-to-Q at offsets past the seed."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.shape != delays.shape or offsets.ndim != 1 or len(offsets) < 4:
        raise MetaError("the fit needs four or more offsets, each with one clock-to-Q")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))):
        raise MetaError("an offset or a clock-to-Q is not a number")
    past = (offsets - seed) / FS
    if np.any(past <= 0):
        raise MetaError("every offset must lie past the bisected balance point")
    tcq = delays / PS

    # linear start with dt0 at the seed
    slope, intercept = np.polyfit(np.log(past), tcq, 1)

    # dt0 must stay short of the nearest offset, or the log has no value there
    nearest = past.min()
    lower, upper = -1e3 * nearest, nearest * (1 - 1e-3)

    def residual(p):
        return p[0] - p[1] * np.log(past - p[2]) - tcq

    found = least_squares(residual, [intercept, -slope, 0.0],
                          bounds=([-np.inf, -np.inf, lower], [np.inf, np.inf, upper]),
                          x_scale=[10.0, 10.0, 0.1 * nearest], xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise FitError(f"the fit did not converge: {found.message}")
    level, tau, shift = found.x
    if shift <= lower * (1 - 1e-6) or shift >= upper * (1 - 1e-6):
        raise FitError(f"the fitted balance point sits at the edge of its range, "
                        f"{shift:.3g} fs from the bisected one")
    rms = float(np.sqrt(np.mean(residual(found.x) ** 2))) * PS
    result = Fit(a=(level + tau * math.log(FS)) * PS, tau=tau * PS,
                 dt0=seed + shift * FS, rms=rms)
    check_rms(result.rms, result.tau)
    return result


def tau_between(near, far, tcq_near, tcq_far):
    """The slope of clock-to-Q against ln(dt - dt0) between two offsets from balance."""
    if not 0 < near < far:
        raise MetaError("the two offsets must be positive and distinct")
    return (tcq_near - tcq_far) / math.log(far / near)


def agreement_pct(tau, check):
    return 100 * abs(tau - check) / tau


def fall_excess_pct(rise, fall):
    """How much later the fall is than the rise, as a share of their mean; negative
    where the rise is later."""
    if not (rise > 0 and fall > 0):
        raise MetaError(f"rise {rise:.4g} s and fall {fall:.4g} s must both be positive")
    return 200 * (fall - rise) / (fall + rise)
