# ------------------------------------------------------------------------------
# measure.py   measurements on ngspice transient output
# ------------------------------------------------------------------------------
"""Every function raises MeasureError (a ValueError) on input it cannot measure, never 0 or
NaN. Means are time-weighted (trapezoidal), so a non-uniform time step does not bias them."""

from __future__ import annotations

import math
import os
from collections.abc import Iterable, Mapping

import numpy as np

__all__ = [
    "MeasureError",
    "read_wrdata",
    "period",
    "frequency",
    "amplitude",
    "kvco",
    "spread",
    "overlap",
    "adjacent_overlaps",
    "least_overlap",
    "monotonic_reversals",
    "t90",
    "envelope",
    "stress",
    "admittance",
    "cycle_frequencies",
    "settling_time",
    "started",
]


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


# ---- input checks ----


def _array(name: str, x) -> np.ndarray:
    """x as a 1-D float array of at least one finite sample, else MeasureError."""
    if x is None:
        raise MeasureError(f"{name}: missing (None)")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value at index {bad[0]}")
    return a


def _number(name: str, x) -> float:
    """x as a finite float, else MeasureError."""
    if x is None:
        raise MeasureError(f"{name}: missing (None)")
    if isinstance(x, bool):
        raise MeasureError(f"{name}: a boolean is not a number")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(f):
        raise MeasureError(f"{name}: non-finite ({f})")
    return f


def _time(t) -> np.ndarray:
    """Time axis: at least 3 finite samples, strictly increasing."""
    t = _array("t", t)
    if t.size < 3:
        raise MeasureError(f"t: {t.size} samples, need at least 3")
    steps = np.diff(t)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"t: not strictly increasing at index {i + 1} ({t[i]:.6g} -> {t[i + 1]:.6g})")
    return t


def _waveform(t, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """(t, v) checked: equal lengths, finite, t strictly increasing."""
    t = _time(t)
    v = _array(name, v)
    if v.size != t.size:
        raise MeasureError(f"{name}: {v.size} samples against {t.size} time points")
    return t, v


def _cycles(cycles) -> int:
    """Cycle count: an integer >= 1."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles: expected an integer >= 1, got {cycles!r}")
    return int(cycles)


# ---- crossings, means, peaks ----


def _window_mean(t: np.ndarray, v: np.ndarray, ta: float, tb: float) -> float:
    """Time-weighted mean (1/(tb - ta)) * integral of v dt over [ta, tb], trapezoidal, with v
    linearly interpolated at both window edges."""
    inside = (t > ta) & (t < tb)
    tw = np.concatenate(([ta], t[inside], [tb]))
    vw = np.concatenate(([np.interp(ta, t, v)], v[inside], [np.interp(tb, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tb - ta))


def _rising_crossings(t: np.ndarray, x: np.ndarray) -> np.ndarray:
    """Rising zero crossings of x: for each i with x[i] < 0 <= x[i+1],
    tc = t[i] - x[i] * (t[i+1] - t[i]) / (x[i+1] - x[i])  (linear interpolation)."""
    i = np.flatnonzero((x[:-1] < 0.0) & (x[1:] >= 0.0))
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def _last_cycles(t: np.ndarray, v: np.ndarray, cycles: int) -> tuple[np.ndarray, float]:
    """The last cycles+1 rising crossings of v - m and the mean m over the window they span.

    m starts as the time-weighted mean of the whole record; the crossings of v - m give the
    window of the last `cycles` cycles, m is taken again over that window (a whole number of
    cycles, so the oscillation itself adds nothing to it), and the crossings are found again."""
    m = _window_mean(t, v, float(t[0]), float(t[-1]))
    for _ in range(3):
        tc = _rising_crossings(t, v - m)
        if tc.size < cycles + 1:
            raise MeasureError(
                f"too few cycles: {tc.size} rising crossings, need {cycles + 1} for {cycles} cycles"
            )
        tc = tc[-(cycles + 1):]
        m = _window_mean(t, v, float(tc[0]), float(tc[-1]))
    tc = _rising_crossings(t, v - m)
    if tc.size < cycles + 1:
        raise MeasureError(
            f"too few cycles: {tc.size} rising crossings, need {cycles + 1} for {cycles} cycles"
        )
    return tc[-(cycles + 1):], m


def _vertex(t: np.ndarray, x: np.ndarray, i: int) -> tuple[float, float]:
    """Peak (time, value) of the parabola x = x[i] + b*s + c*s^2, s = t - t[i], through samples
    i-1, i, i+1: s* = -b / (2c), x* = x[i] - b^2 / (4c). At a record end or when the three
    samples are not concave, the sample itself."""
    if i <= 0 or i >= x.size - 1:
        return float(t[i]), float(x[i])
    s0, s2 = t[i - 1] - t[i], t[i + 1] - t[i]
    d0, d2 = x[i - 1] - x[i], x[i + 1] - x[i]
    det = s0 * s2 * (s2 - s0)
    b = (d0 * s2 * s2 - d2 * s0 * s0) / det
    c = (d2 * s0 - d0 * s2) / det
    if c >= 0.0:
        return float(t[i]), float(x[i])
    s = -b / (2.0 * c)
    if not s0 <= s <= s2:
        return float(t[i]), float(x[i])
    return float(t[i] + s), float(x[i] - b * b / (4.0 * c))


def _cycle_peaks(t: np.ndarray, x: np.ndarray, tc: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """For each cycle [tc[k], tc[k+1]]: the largest sample of x in it, refined by _vertex."""
    times, peaks = [], []
    for ta, tb in zip(tc[:-1], tc[1:]):
        idx = np.flatnonzero((t >= ta) & (t <= tb))
        if idx.size == 0:
            raise MeasureError(f"no sample between crossings at {ta:.6g} s and {tb:.6g} s")
        i = int(idx[np.argmax(x[idx])])
        tp, xp = _vertex(t, x, i)
        times.append(tp)
        peaks.append(xp)
    return np.array(times), np.array(peaks)


# ---- ngspice wrdata files ----


def _is_header(fields: list[str]) -> bool:
    """A wr_vecnames header: no field is a number, and every scale column has the same name."""
    for f in fields:
        try:
            float(f)
            return False
        except ValueError:
            pass
    return len(set(fields[0::2])) == 1


def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file: columns t, v1, t, v2, ..., one (scale, value) pair per
    vector, in the order of `names`. A first line of column names (set wr_vecnames: no number
    in it, one scale name) is skipped. Returns {name: v} plus 't'.

    Fails on a missing or empty file, a line that does not parse as numbers, a wrong column
    count, a non-finite value, or scale columns that disagree with the first."""
    if names is None or isinstance(names, str):
        raise MeasureError("names: expected a list of vector names")
    names = list(names)
    if not names:
        raise MeasureError("names: empty")
    if len(set(names)) != len(names) or "t" in names:
        raise MeasureError(f"names: must be distinct and not 't': {names}")
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    ncol = 2 * len(names)
    rows = []
    first = True
    with open(path, encoding="ascii", errors="replace") as fh:
        for lineno, line in enumerate(fh, start=1):
            fields = line.split()
            if not fields:
                continue
            is_first, first = first, False
            if len(fields) != ncol:
                raise MeasureError(
                    f"{path}:{lineno}: {len(fields)} columns, expected {ncol} for {len(names)} vectors"
                )
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                if is_first and _is_header(fields):
                    continue  # column names written by wr_vecnames
                raise MeasureError(f"{path}:{lineno}: unparsed line: {line.strip()[:80]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        raise MeasureError(f"{path}: non-finite value in data row {bad[0][0] + 1}")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], t):
            raise MeasureError(f"{path}: scale column of {names[k]!r} differs from the first")
    out = {"t": t}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


# ---- period and amplitude ----


def period(t, v, cycles: int = 20) -> float:
    """Period T = (tc[N] - tc[0]) / N from the last N+1 = cycles+1 linearly interpolated rising
    zero crossings tc of v - mean(v), the mean taken over those N cycles."""
    t, v = _waveform(t, v)
    n = _cycles(cycles)
    tc, _ = _last_cycles(t, v, n)
    return float((tc[-1] - tc[0]) / n)


def frequency(t, v, cycles: int = 20) -> float:
    """Frequency f = 1 / T, T from period() over the last `cycles` cycles."""
    return 1.0 / period(t, v, cycles)


def amplitude(t, v, cycles: int = 20) -> float:
    """Peak amplitude A = (1/N) * sum_k max(v - mean) over cycle k, for the last N = cycles
    cycles between rising crossings (as in period()); each maximum refined by the parabola
    through the three samples around it."""
    t, v = _waveform(t, v)
    n = _cycles(cycles)
    tc, m = _last_cycles(t, v, n)
    _, peaks = _cycle_peaks(t, v - m, tc)
    a = float(np.mean(peaks))
    if not a > 0.0:
        raise MeasureError(f"amplitude: non-positive peak {a:.6g}")
    return a


# ---- tuning figures ----


def kvco(f_at_lo, f_at_hi, v_lo: float = 0.3, v_hi: float = 1.5) -> float:
    """Average Kvco = (f(v_hi) - f(v_lo)) / (v_hi - v_lo) in Hz/V. Negative for this VCO
    (more vtune, more C, lower f). Requires v_hi > v_lo and positive frequencies."""
    f_lo = _number("f_at_lo", f_at_lo)
    f_hi = _number("f_at_hi", f_at_hi)
    v_lo = _number("v_lo", v_lo)
    v_hi = _number("v_hi", v_hi)
    if f_lo <= 0.0 or f_hi <= 0.0:
        raise MeasureError(f"kvco: frequencies must be positive, got {f_lo:.6g}, {f_hi:.6g}")
    if v_hi <= v_lo:
        raise MeasureError(f"kvco: v_hi ({v_hi}) must be above v_lo ({v_lo})")
    return (f_hi - f_lo) / (v_hi - v_lo)


def local_kvcos(vtunes, freqs) -> np.ndarray:
    """Local Kvco of each segment between adjacent vtune points, (f[k+1] - f[k]) /
    (v[k+1] - v[k]) in Hz/V. Fails on fewer than two points, unequal lengths, vtunes that do
    not rise, or a non-positive frequency."""
    v, f = _array("vtunes", vtunes), _array("freqs", freqs)
    if v.size != f.size or v.size < 2:
        raise MeasureError(f"local Kvco: {v.size} vtunes and {f.size} frequencies; need two or more of each")
    if np.any(np.diff(v) <= 0.0):
        raise MeasureError(f"local Kvco: vtunes must rise, got {v.tolist()}")
    if np.any(f <= 0.0):
        raise MeasureError("local Kvco: frequencies must be positive")
    return np.diff(f) / np.diff(v)


def kvco_local_ratio(vtunes, freqs) -> float:
    """Largest over smallest |local Kvco| within one setting (see local_kvcos). Fails on a
    zero local Kvco or segments that tune both ways."""
    k = local_kvcos(vtunes, freqs)
    if np.any(k == 0.0) or (np.any(k > 0.0) and np.any(k < 0.0)):
        raise MeasureError(f"local Kvco: segments of both signs or zero, {k.tolist()}")
    return float(np.max(np.abs(k)) / np.min(np.abs(k)))


def reach(vtunes, freqs, v_cal: float) -> tuple[float, float]:
    """Tuning reach from v_cal: (f at the lowest vtune - f(v_cal), f(v_cal) - f at the highest
    vtune), f(v_cal) linear between the points around it. Both are positive for this VCO.
    Fails when v_cal lies outside the sweep (see local_kvcos for the other checks)."""
    local_kvcos(vtunes, freqs)
    v, f = _array("vtunes", vtunes), _array("freqs", freqs)
    vc = _number("v_cal", v_cal)
    if not v[0] < vc < v[-1]:
        raise MeasureError(f"reach: v_cal {vc} V lies outside the sweep {v[0]} to {v[-1]} V")
    f_cal = float(np.interp(vc, v, f))
    return float(f[0] - f_cal), float(f_cal - f[-1])


def reach_ratio(vtunes, freqs, v_cal: float) -> float:
    """Larger over smaller of the two reaches from v_cal (see reach). Fails when either reach
    is not positive."""
    up, down = reach(vtunes, freqs, v_cal)
    if up <= 0.0 or down <= 0.0:
        raise MeasureError(f"reach: {up:.6g} Hz up and {down:.6g} Hz down; both must be positive")
    return max(up, down) / min(up, down)


def equal_reach_vtune(vtunes, freqs) -> float:
    """The vtune from which the reach up (to the lowest vtune) equals the reach down (to the
    highest): where f crosses (f[0] + f[-1]) / 2, linear between the points around it. The
    frequency must fall with vtune at every point (see local_kvcos for the other checks)."""
    k = local_kvcos(vtunes, freqs)
    if np.any(k >= 0.0):
        raise MeasureError(f"equal reach: the frequency must fall with vtune, local Kvco {k.tolist()}")
    v, f = _array("vtunes", vtunes), _array("freqs", freqs)
    middle = 0.5 * (f[0] + f[-1])
    return float(np.interp(middle, f[::-1], v[::-1]))


def pushing(f_low_supply, f_high_supply, v_low: float, v_high: float) -> float:
    """Supply pushing (f(v_high) - f(v_low)) / (v_high - v_low) in Hz/V."""
    f_lo, f_hi = _number("f_low_supply", f_low_supply), _number("f_high_supply", f_high_supply)
    v_lo, v_hi = _number("v_low", v_low), _number("v_high", v_high)
    if f_lo <= 0.0 or f_hi <= 0.0:
        raise MeasureError(f"pushing: frequencies must be positive, got {f_lo:.6g}, {f_hi:.6g}")
    if v_hi <= v_lo:
        raise MeasureError(f"pushing: v_high ({v_hi}) must be above v_low ({v_lo})")
    return (f_hi - f_lo) / (v_hi - v_lo)


def spread(kvcos: Iterable[float]) -> float:
    """Kvco spread = max|Kvco| / min|Kvco| across codes. Fails on an empty list, a zero or
    non-finite Kvco, or Kvcos of both signs (a code tuning the wrong way)."""
    if kvcos is None:
        raise MeasureError("kvcos: missing (None)")
    k = _array("kvcos", list(kvcos))
    if np.any(k == 0.0):
        raise MeasureError("spread: a Kvco is zero (no tuning)")
    if np.any(k > 0.0) and np.any(k < 0.0):
        raise MeasureError("spread: Kvcos of both signs")
    a = np.abs(k)
    return float(a.max() / a.min())


def _range(name: str, r) -> tuple[float, float]:
    """A tuning range (f_low, f_high): two positive finite frequencies, f_low <= f_high."""
    if r is None:
        raise MeasureError(f"{name}: missing (None)")
    try:
        lo, hi = r
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: expected (f_low, f_high), got {r!r}") from None
    lo, hi = _number(f"{name} f_low", lo), _number(f"{name} f_high", hi)
    if lo <= 0.0 or hi <= 0.0:
        raise MeasureError(f"{name}: frequencies must be positive, got ({lo:.6g}, {hi:.6g})")
    if lo > hi:
        raise MeasureError(f"{name}: reversed range, f_low {lo:.6g} > f_high {hi:.6g} (swapped edges)")
    return lo, hi


def overlap(range_a, range_b) -> float:
    """Overlap of two tuning ranges (f_low, f_high), f_low at vtune 1.5 V and f_high at 0.3 V:
    min(f_high_a, f_high_b) - max(f_low_a, f_low_b) in Hz, negative for a gap."""
    la, ha = _range("range_a", range_a)
    lb, hb = _range("range_b", range_b)
    return min(ha, hb) - max(la, lb)


def _code(c) -> int:
    """A code: a non-negative integer (not a boolean)."""
    if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or c < 0:
        raise MeasureError(f"code: expected a non-negative integer, got {c!r}")
    return int(c)


def adjacent_overlaps(ranges_by_code: Mapping[int, tuple[float, float]]) -> dict[tuple[int, int], float]:
    """Overlap (as overlap()) of every pair of sampled adjacent codes (k, k+1) of one band,
    {(k, k+1): overlap}. Fails when no such pair is present."""
    if not isinstance(ranges_by_code, Mapping) or not ranges_by_code:
        raise MeasureError("ranges_by_code: expected a non-empty {code: (f_low, f_high)}")
    ranges = {_code(c): _range(f"code {c}", r) for c, r in ranges_by_code.items()}
    pairs = {
        (k, k + 1): overlap(ranges[k], ranges[k + 1]) for k in sorted(ranges) if k + 1 in ranges
    }
    if not pairs:
        raise MeasureError(f"no adjacent codes among {sorted(ranges)}")
    return pairs


def least_overlap(ranges_by_code: Mapping[int, tuple[float, float]]) -> tuple[float, tuple[int, int]]:
    """Smallest adjacent-code overlap and its pair: min over (k, k+1) of adjacent_overlaps();
    of equal ones, the lowest k."""
    pairs = adjacent_overlaps(ranges_by_code)
    worst = min(pairs, key=lambda p: (pairs[p], p))
    return pairs[worst], worst


def monotonic_reversals(values, decreasing: bool = True) -> int:
    """Count of adjacent pairs out of order: values[i+1] > values[i] when the sequence should
    decrease, values[i+1] < values[i] when it should increase. Equal neighbours are not counted."""
    v = _array("values", values)
    if v.size < 2:
        raise MeasureError(f"values: {v.size} value, need at least 2")
    d = np.diff(v)
    return int(np.count_nonzero(d > 0.0 if decreasing else d < 0.0))


# ---- start-up and stress ----


def envelope(t, v) -> tuple[np.ndarray, np.ndarray]:
    """Start-up envelope: for every whole cycle between rising crossings of v - mean (mean over
    the whole record), the peak of v - mean refined as in amplitude(), at the time of that peak.
    Returns (t_peak, peak). Fails with fewer than one whole cycle."""
    t, v = _waveform(t, v)
    x = v - _window_mean(t, v, float(t[0]), float(t[-1]))
    tc = _rising_crossings(t, x)
    if tc.size < 2:
        raise MeasureError(f"too few cycles: {tc.size} rising crossings, need at least 2")
    return _cycle_peaks(t, x, tc)


def t90(t, env, final_window: float) -> float:
    """Time at which the envelope env(t) first reaches 0.9 * A_final and stays at or above it,
    A_final = mean of env over the last final_window seconds; linear between the last sample
    below and the next. The first time if no sample is below. Fails if the last sample is below
    or A_final is not positive."""
    t, env = _waveform(t, env, "env")
    w = _number("final_window", final_window)
    span = float(t[-1] - t[0])
    if not 0.0 < w < span:
        raise MeasureError(f"final_window: {w:.6g} s must be positive and below the record's {span:.6g} s")
    final = float(np.mean(env[t >= t[-1] - w]))
    if not final > 0.0:
        raise MeasureError(f"t90: final amplitude {final:.6g} is not positive")
    threshold = 0.9 * final
    below = np.flatnonzero(env < threshold)
    if below.size == 0:
        return float(t[0])
    j = int(below[-1])
    if j == env.size - 1:
        raise MeasureError("t90: the envelope does not stay above 90% of its final value")
    return float(t[j] + (threshold - env[j]) * (t[j + 1] - t[j]) / (env[j + 1] - env[j]))


def stress(t, pairs: Mapping[str, tuple], window: tuple[float, float] | None = None) -> tuple[float, str]:
    """Largest device stress max |v_a - v_b| over the samples with t in window = (t_start,
    t_stop) (the whole record when None), across node pairs {name: (v_a, v_b)}.
    Returns (volts, name of the worst pair); of equal ones, the first name in sorted order."""
    t = _time(t)
    if not isinstance(pairs, Mapping) or not pairs:
        raise MeasureError("pairs: expected a non-empty {name: (v_a, v_b)}")
    if window is None:
        mask = np.ones(t.size, dtype=bool)
    else:
        try:
            ta, tb = window
        except (TypeError, ValueError):
            raise MeasureError(f"window: expected (t_start, t_stop), got {window!r}") from None
        ta, tb = _number("window start", ta), _number("window stop", tb)
        if tb <= ta:
            raise MeasureError(f"window: stop {tb:.6g} s is not after start {ta:.6g} s")
        mask = (t >= ta) & (t <= tb)
        if not mask.any():
            raise MeasureError(f"window: no sample between {ta:.6g} s and {tb:.6g} s")
    worst, worst_name = -1.0, ""
    for name in sorted(pairs):
        try:
            va, vb = pairs[name]
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: expected (v_a, v_b)") from None
        _, va = _waveform(t, va, f"{name} v_a")
        _, vb = _waveform(t, vb, f"{name} v_b")
        s = float(np.max(np.abs(va[mask] - vb[mask])))
        if s > worst:
            worst, worst_name = s, name
    return worst, worst_name


# ---- switching and settling ----


def cycle_frequencies(t, v) -> tuple[np.ndarray, np.ndarray]:
    """Frequency of every whole cycle: f_k = 1 / (tc[k+1] - tc[k]) between successive rising
    crossings tc of v - mean (mean over the whole record), at the cycle's middle
    (tc[k] + tc[k+1]) / 2. Returns (t_mid, f). Fails with fewer than two whole cycles."""
    t, v = _waveform(t, v)
    x = v - _window_mean(t, v, float(t[0]), float(t[-1]))
    tc = _rising_crossings(t, x)
    if tc.size < 3:
        raise MeasureError(f"too few cycles: {tc.size} rising crossings, need at least 3")
    return 0.5 * (tc[1:] + tc[:-1]), 1.0 / np.diff(tc)


def settling_time(t, f, t_step: float, tolerance: float, final_window: float) -> tuple[float, float]:
    """Settling after a step at t_step of a per-cycle frequency record f(t): with
    f_final = mean of f over the last final_window seconds, the time after t_step from which
    every later |f - f_final| <= tolerance (0 when none after the step is outside).
    Returns (seconds after t_step, f_final). Fails when the record does not reach past
    t_step, when the last sample is outside the band, or on a non-positive tolerance."""
    t, f = _waveform(t, f, "f")
    step, tol, w = _number("t_step", t_step), _number("tolerance", tolerance), _number("final_window", final_window)
    if tol <= 0.0:
        raise MeasureError(f"tolerance: {tol:.6g} must be positive")
    if not t[0] < step < t[-1] - w:
        raise MeasureError(f"t_step: {step:.6g} s must lie in the record and before its final window")
    final = float(np.mean(f[t >= t[-1] - w]))
    outside = np.flatnonzero((np.abs(f - final) > tol) & (t > step))
    if outside.size == 0:
        return 0.0, final
    j = int(outside[-1])
    if j == f.size - 1:
        raise MeasureError("settling: the frequency is still outside the tolerance at the end of the record")
    return float(t[j + 1] - step), final


def amplitude_ratio_min(t, v, t_step: float, final_window: float, window: float) -> tuple[float, float]:
    """Least amplitude after a step at t_step over the settled amplitude. The record after
    t_step is cut into windows of `window` seconds at half-window steps, and each window's
    amplitude is its largest |v - m|, with m the mean over the last final_window seconds; a
    window at least one period long finds every running cycle's peak, and a stop shows as a
    window near zero. A_final is the mean of the window amplitudes inside the final window.
    Returns (least window amplitude after t_step / A_final, A_final). Fails when the windows
    do not fit between t_step and the record's end or A_final is not positive."""
    t, v = _waveform(t, v)
    step, w, win = _number("t_step", t_step), _number("final_window", final_window), _number("window", window)
    if win <= 0.0 or w < win:
        raise MeasureError(f"window: {win:.6g} s must be positive and no longer than the final window")
    if not t[0] <= step < t[-1] - w:
        raise MeasureError(f"t_step: {step:.6g} s must lie in the record and before its final window")
    m = _window_mean(t, v, float(t[-1] - w), float(t[-1]))
    starts = np.arange(step, t[-1] - win + 1e-18, win / 2)
    peaks = np.array([np.max(np.abs(v[(t >= a) & (t <= a + win)] - m), initial=0.0) for a in starts])
    final = float(np.mean(peaks[starts >= t[-1] - w]))
    if not final > 0.0:
        raise MeasureError(f"amplitude ratio: settled amplitude {final:.6g} is not positive")
    return float(np.min(peaks) / final), final


def started(t, v, window: float, floor: float) -> bool:
    """Whether an oscillation is running at the end of a record: the peak of |v - mean| over
    the last `window` seconds is at least `floor`. Fails on a window longer than the record or
    a non-positive floor."""
    t, v = _waveform(t, v)
    w, fl = _number("window", window), _number("floor", floor)
    if not 0.0 < w < float(t[-1] - t[0]):
        raise MeasureError(f"window: {w:.6g} s must be positive and below the record's length")
    if fl <= 0.0:
        raise MeasureError(f"floor: {fl:.6g} must be positive")
    late = v[t >= t[-1] - w]
    return bool(np.max(np.abs(late - late.mean())) >= fl)


# ---- describing function ----


def admittance(t, i, amplitude: float, frequency: float, cycles: int = 20, points: int = 64) -> complex:
    """Describing-function admittance of a block driven by v = amplitude * sin(2 pi f t):
    Y = (I_s + j I_c) / amplitude, where i(t) = I_s sin(w t) + I_c cos(w t) + harmonics over
    the last `cycles` whole periods of the record, resampled at `points` a period (midpoint
    rule). G = Re Y, and C = Im Y / w. Fails on a record shorter than the window."""
    t, i = _waveform(t, i, "i")
    a, f = _number("amplitude", amplitude), _number("frequency", frequency)
    n = _cycles(cycles)
    if a <= 0.0 or f <= 0.0:
        raise MeasureError(f"amplitude {a:.6g} and frequency {f:.6g} must be positive")
    span = n / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {t[-1] - t[0]:.6g} s is shorter than {n} cycles ({span:.6g} s)")
    m = n * points
    tu = t[-1] - span + (np.arange(m) + 0.5) * span / m
    iu = np.interp(tu, t, i)
    w = 2 * math.pi * f
    i_s = 2.0 / m * float(np.sum(iu * np.sin(w * tu)))
    i_c = 2.0 / m * float(np.sum(iu * np.cos(w * tu)))
    return complex(i_s, i_c) / a
