"""Phase noise to jitter, as estimates from simulated sensitivities and device noise."""
import math

import numpy as np


class ProfileError(ValueError):
    """A phase-noise profile that cannot be read or integrated."""


def read_profile(path):
    """Offsets (Hz) and L (dBc/Hz) from a text file of 'offset L' rows.

    Blank lines and '#' comments are skipped.  A row that is not two
    numbers, offsets that do not rise, or fewer than two rows raise
    ProfileError with the file and line."""
    offsets, levels = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ProfileError(f"{path}:{number}: expected 'offset_hz L_dbc', got '{line.strip()}'")
            try:
                f, level = float(fields[0]), float(fields[1])
            except ValueError:
                raise ProfileError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            offsets.append(f)
            levels.append(level)
    if len(offsets) < 2:
        raise ProfileError(f"{path}: {len(offsets)} rows, a profile needs at least two")
    return check_profile(offsets, levels)


def check_profile(offsets, levels):
    f = np.asarray(offsets, float)
    level = np.asarray(levels, float)
    if f.shape != level.shape or f.ndim != 1 or f.size < 2:
        raise ProfileError("a profile needs two equal vectors of at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise ProfileError("a profile holds a value that is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ProfileError("profile offsets must be positive and rising")
    return f, level


def integrate_power(f, level_dbc, f_lo, f_hi):
    """Integral of 10^(L/10) over [F_LO, F_HI] (rad^2 / 2), L a power law
    between points."""
    f, level = check_profile(f, level_dbc)
    if not (f[0] <= f_lo < f_hi <= f[-1] * (1 + 1e-12)):
        raise ProfileError(f"band {f_lo:g}..{f_hi:g} Hz is outside the profile's "
                           f"{f[0]:g}..{f[-1]:g} Hz")
    total = 0.0
    for k in range(f.size - 1):
        a, b = max(f[k], f_lo), min(f[k + 1], f_hi)
        if b <= a:
            continue
        slope = (level[k + 1] - level[k]) / 10 / math.log10(f[k + 1] / f[k])
        s_a = 10 ** (np.interp(math.log10(a), np.log10(f), level) / 10)
        if abs(slope + 1) < 1e-9:
            total += s_a * a * math.log(b / a)
        else:
            total += s_a * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def integrated_jitter(f, level_dbc, carrier_hz, f_lo=1e4, f_hi=1e8):
    """RMS jitter (s) over F_LO..F_HI of a carrier at CARRIER_HZ: both
    sidebands, sqrt(2 integral L df) / (2 pi f0)."""
    if not carrier_hz > 0:
        raise ProfileError(f"carrier {carrier_hz!r} Hz")
    return math.sqrt(2 * integrate_power(f, level_dbc, f_lo, f_hi)) / (2 * math.pi * carrier_hz)


def accumulation_constant(level_dbc, offset_hz, carrier_hz):
    """c (s) of a free-running oscillator whose 1/f^2 phase noise is
    LEVEL_DBC at OFFSET_HZ: L(f) = f0^2 c / f^2, so that the jitter after a
    delay tau is sqrt(c tau)."""
    if not (offset_hz > 0 and carrier_hz > 0):
        raise ProfileError("offset and carrier must be positive")
    return 10 ** (level_dbc / 10) * offset_hz ** 2 / carrier_hz ** 2


def accumulated_jitter(c, tau):
    """RMS timing error (s) after a delay TAU (s) of an oscillator with
    accumulation constant C (s)."""
    if not (c >= 0 and tau >= 0):
        raise ProfileError(f"c {c!r} s, tau {tau!r} s")
    return math.sqrt(c * tau)


def _check_sources(jitters):
    if not jitters:
        raise ProfileError("no sources")
    bad = [name for name, v in jitters.items() if not (math.isfinite(v) and v >= 0)]
    if bad:
        raise ProfileError(f"source jitter not a finite non-negative number: {', '.join(bad)}")


def sum_sources(jitters):
    """Total RMS of uncorrelated sources {name: jitter}."""
    _check_sources(jitters)
    return math.sqrt(sum(v * v for v in jitters.values()))


def largest_sources(jitters, count=3):
    """The COUNT largest sources, largest first, as (name, jitter)."""
    _check_sources(jitters)
    return sorted(jitters.items(), key=lambda item: (-item[1], item[0]))[:count]
