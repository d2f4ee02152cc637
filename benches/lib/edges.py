"""Edge times and the reference spur, from sampled waveforms."""
import math

import numpy as np


def crossings(t, v, level, rising=True):
    """Interpolated times at which V crosses LEVEL (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def nearest(events, instant):
    """The event nearest to INSTANT, minus INSTANT (s); nan if there is none."""
    if not events.size:
        return float("nan")
    d = events - instant
    return float(d[np.argmin(abs(d))])


def spur_dbc(cr, f_ref):
    """Reference spur of a clock from its rising crossings CR (s).

    The crossings' deviation from a straight-line fit is the phase
    modulation; its component at F_REF gives the spur, narrow-band:
    spur = 20 log10(beta / 2).  Returns (spur_dbc, period_s).
    """
    cr = np.asarray(cr, dtype=float)
    if cr.size < 8:
        raise ValueError(f"{cr.size} crossings: too few for a spur")
    j = np.arange(cr.size)
    fit = np.polyfit(j, cr, 1)
    period = fit[0]
    phase = 2 * math.pi * (cr - np.polyval(fit, j)) / period
    beta = 2 / cr.size * abs(np.sum(phase * np.exp(-2j * math.pi * f_ref * cr)))
    return 20 * math.log10(max(beta / 2, 1e-12)), float(period)
