# ------------------------------------------------------------------------------
# test_measure.py   measurements on known and garbled signals
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from isstune import measure as ms
from isstune.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

F0 = 1.5e9   # Hz
A0 = 0.8     # V peak


# ---- test signals ----
def sine(t, dc=0.0, phase=0.3):
    return dc + A0 * np.sin(2 * np.pi * F0 * t + phase)


def uniform_t(cycles=30, per_cycle=50):
    return np.linspace(0.0, cycles / F0, cycles * per_cycle + 1)


def nonuniform_t(cycles=30, per_cycle=50, seed=1):
    """Steps from 0.3 to 1.7 times the mean step, in random order."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * per_cycle) / (per_cycle * F0)
    return np.concatenate(([0.0], np.cumsum(steps)))


# ---- period, frequency, amplitude ----
@pytest.mark.parametrize(
    "t, dc",
    [(uniform_t(), 0.0), (nonuniform_t(), 0.0), (uniform_t(), 0.45), (nonuniform_t(seed=2), -0.3)],
    ids=["uniform", "nonuniform", "uniform-dc", "nonuniform-dc"],
)
def test_sine_recovered(t, dc):
    v = sine(t, dc)
    assert ms.period(t, v) == pytest.approx(1 / F0, rel=1e-3)
    assert ms.frequency(t, v) == pytest.approx(F0, rel=1e-3)
    assert ms.amplitude(t, v) == pytest.approx(A0, rel=1e-3)
    assert ms.frequency(t, v, cycles=5) == pytest.approx(F0, rel=1e-3)


def test_last_cycles_only():
    # 20 cycles at 1 GHz, then 25 at 1.5 GHz with twice the amplitude: the last 20 see only the latter
    t1 = np.linspace(0, 20e-9, 2001)
    t2 = 20e-9 + np.linspace(0, 25 / F0, 1251)[1:]
    t = np.concatenate((t1, t2))
    v = np.concatenate((0.4 * np.sin(2 * np.pi * 1e9 * t1), A0 * np.sin(2 * np.pi * F0 * (t2 - 20e-9))))
    assert ms.frequency(t, v, 20) == pytest.approx(F0, rel=1e-3)
    assert ms.amplitude(t, v, 20) == pytest.approx(A0, rel=1e-3)


def test_amplitude_is_mean_of_cycle_peaks():
    # amplitude rising 0.7 -> 0.9 V over 20 cycles: the mean peak (0.8 V), not the largest
    t = uniform_t(cycles=20, per_cycle=200)
    v = (0.7 + 0.2 * t / t[-1]) * np.sin(2 * np.pi * F0 * t + 0.01)
    peaks_at = (np.arange(1, 20) + 0.25) / F0  # cycles 1..19 lie between the 20 rising crossings
    assert ms.amplitude(t, v, cycles=19) == pytest.approx(np.mean(0.7 + 0.2 * peaks_at / t[-1]), rel=5e-3)


def test_too_few_cycles_fail():
    t = uniform_t(cycles=15)
    with pytest.raises(MeasureError, match="too few cycles"):
        ms.period(t, sine(t), cycles=20)
    with pytest.raises(MeasureError, match="too few cycles"):
        ms.amplitude(t, sine(t), cycles=20)
    flat = np.full_like(t, 0.9)
    with pytest.raises(MeasureError, match="too few cycles"):
        ms.frequency(t, flat)


def garbled_waveforms():
    t = uniform_t()
    v = sine(t)
    v_nan = v.copy()
    v_nan[100] = np.nan
    t_back = t.copy()
    t_back[200], t_back[201] = t_back[201], t_back[200]
    t_repeat = t.copy()
    t_repeat[300] = t_repeat[299]
    return {
        "nan": (t, v_nan),
        "inf-time": (np.where(np.arange(t.size) == 5, np.inf, t), v),
        "empty": (np.array([]), np.array([])),
        "short": (t[:2], v[:2]),
        "mismatched": (t, v[:-1]),
        "time-backwards": (t_back, v),
        "time-repeated": (t_repeat, v),
        "none": (None, v),
        "two-d": (t, np.vstack((v, v))),
        "text": (t, ["a"] * t.size),
    }


@pytest.mark.parametrize("name", list(garbled_waveforms()))
@pytest.mark.parametrize("fn", [ms.period, ms.frequency, ms.amplitude, ms.envelope])
def test_garbled_waveform_fails(fn, name):
    t, v = garbled_waveforms()[name]
    with pytest.raises(MeasureError):
        fn(t, v)


def test_bad_cycles_fail():
    t = uniform_t()
    for cycles in (0, -3, 2.5, True):
        with pytest.raises(MeasureError):
            ms.period(t, sine(t), cycles)


# ---- Kvco, spread, overlap ----
def test_kvco_sign_and_value():
    # more vtune, lower f: negative
    assert ms.kvco(1.2e9, 1.14e9) == pytest.approx(-0.06e9 / 1.2)
    assert ms.kvco(f_at_lo=1.14e9, f_at_hi=1.2e9) == pytest.approx(+0.06e9 / 1.2)
    assert ms.kvco(1.2e9, 1.1e9, v_lo=0.5, v_hi=1.0) == pytest.approx(-0.2e9)
    with pytest.raises(MeasureError):
        ms.kvco(1.2e9, 1.14e9, v_lo=1.5, v_hi=0.3)
    with pytest.raises(MeasureError):
        ms.kvco(1.2e9, 1.14e9, v_lo=0.9, v_hi=0.9)
    for bad in (None, math.nan, -1e9, 0.0):
        with pytest.raises(MeasureError):
            ms.kvco(bad, 1.14e9)


def test_spread_both_orders():
    a, b, c = -51e6, -151e6, -90e6
    assert ms.spread([a, b]) == pytest.approx(151 / 51)
    assert ms.spread([b, a]) == ms.spread([a, b])
    assert ms.spread([c, b, a]) == ms.spread([a, c, b])
    assert ms.spread([51e6, 151e6]) == pytest.approx(151 / 51)


@pytest.mark.parametrize("kvcos", [[], [-50e6, 0.0], [-50e6, 60e6], [-50e6, math.nan], None, ["x"]])
def test_spread_bad_input_fails(kvcos):
    with pytest.raises(MeasureError):
        ms.spread(kvcos)


def test_overlap_value_gap_and_symmetry():
    a = (1.40e9, 1.50e9)
    b = (1.45e9, 1.60e9)
    assert ms.overlap(a, b) == pytest.approx(0.05e9)
    assert ms.overlap(b, a) == pytest.approx(0.05e9)
    assert ms.overlap((1.0e9, 1.1e9), (1.12e9, 1.3e9)) == pytest.approx(-0.02e9)
    assert ms.overlap((1.0e9, 2.0e9), (1.2e9, 1.3e9)) == pytest.approx(0.1e9)


@pytest.mark.parametrize(
    "a, b",
    [((1.50e9, 1.40e9), (1.45e9, 1.60e9)), ((1.40e9, 1.50e9), (1.60e9, 1.45e9)), (None, (1e9, 2e9)),
     ((1e9,), (1e9, 2e9)), ((math.nan, 1e9), (1e9, 2e9)), ((-1e9, 1e9), (1e9, 2e9))],
)
def test_overlap_reversed_or_garbled_fails(a, b):
    with pytest.raises(MeasureError):
        ms.overlap(a, b)


def test_least_overlap_picks_right_pair_in_any_order():
    ranges = {
        0: (1.60e9, 1.72e9),
        1: (1.55e9, 1.66e9),  # (0, 1): 60 MHz
        7: (1.30e9, 1.40e9),
        8: (1.28e9, 1.31e9),  # (7, 8): 10 MHz, the least
        14: (1.10e9, 1.20e9),
        15: (1.07e9, 1.13e9),  # (14, 15): 30 MHz
    }
    forward = ms.least_overlap(ranges)
    backward = ms.least_overlap(dict(reversed(list(ranges.items()))))
    assert forward[1] == backward[1] == (7, 8)
    assert forward[0] == backward[0] == pytest.approx(0.01e9)
    pairs = ms.adjacent_overlaps(ranges)
    assert set(pairs) == {(0, 1), (7, 8), (14, 15)}
    assert pairs[(0, 1)] == pytest.approx(0.06e9) and pairs[(14, 15)] == pytest.approx(0.03e9)
    # a gap is the least, and is negative
    ranges[15] = (1.00e9, 1.09e9)
    assert ms.least_overlap(ranges) == (pytest.approx(-0.01e9), (14, 15))


@pytest.mark.parametrize(
    "ranges",
    [{}, {0: (1e9, 1.1e9), 2: (0.9e9, 1e9)}, {0: (1.1e9, 1.0e9), 1: (0.9e9, 1.05e9)}, {True: (1e9, 2e9)},
     {"0": (1e9, 2e9), "1": (1e9, 2e9)}, None],
)
def test_adjacent_overlaps_bad_input_fails(ranges):
    with pytest.raises(MeasureError):
        ms.least_overlap(ranges)


def test_monotonic_reversals():
    assert ms.monotonic_reversals([5, 4, 6, 3]) == 1
    assert ms.monotonic_reversals([5, 4, 6, 3], decreasing=False) == 2
    assert ms.monotonic_reversals([4, 4, 3]) == 0
    assert ms.monotonic_reversals(list(range(10, 0, -1))) == 0
    for bad in ([], [1.0], [1.0, math.nan], None):
        with pytest.raises(MeasureError):
            ms.monotonic_reversals(bad)


# ---- start-up envelope and t90 ----
def test_envelope_and_t90_of_known_startup():
    # A(t) = A0 (1 - exp(-t / tau)): 90% at tau ln 10
    tau = 10e-9
    t = np.linspace(0, 150e-9, 150 * 100 + 1)
    v = A0 * (1 - np.exp(-t / tau)) * np.sin(2 * np.pi * F0 * t + 0.3)
    te, env = ms.envelope(t, v)
    assert np.all(np.diff(te) > 0)
    assert env[-1] == pytest.approx(A0, rel=1e-3)
    assert ms.t90(te, env, final_window=20e-9) == pytest.approx(tau * math.log(10), rel=1e-2)


def test_t90_on_given_envelope():
    t = np.linspace(0, 100e-9, 1001)
    env = 0.5 * (1 - np.exp(-t / 5e-9))
    assert ms.t90(t, env, 10e-9) == pytest.approx(5e-9 * math.log(10), rel=2e-3)
    # a dip below 90% after the first crossing moves t90 to the last rise
    env2 = env.copy()
    env2[(t > 30e-9) & (t < 32e-9)] = 0.3
    assert ms.t90(t, env2, 10e-9) == pytest.approx(32e-9, abs=0.2e-9)


def test_t90_fails_when_never_settled_or_garbled():
    t = np.arange(6) * 1e-9
    with pytest.raises(MeasureError, match="stay above"):
        ms.t90(t, [0.1, 1.0, 1.0, 1.0, 1.0, 0.5], final_window=2.5e-9)
    with pytest.raises(MeasureError):
        ms.t90(t, [0.0] * 6, final_window=2.5e-9)
    with pytest.raises(MeasureError):
        ms.t90(t, [0.1, 1.0, 1.0, 1.0, 1.0, 1.0], final_window=0.0)
    with pytest.raises(MeasureError):
        ms.t90(t, [0.1, 1.0, 1.0, 1.0, 1.0, 1.0], final_window=10e-9)
    with pytest.raises(MeasureError):
        ms.t90(t, [0.1, 1.0, math.nan, 1.0, 1.0, 1.0], final_window=2.5e-9)


def test_envelope_too_few_cycles_fails():
    t = np.linspace(0, 1.2 / F0, 100)
    with pytest.raises(MeasureError, match="too few cycles"):
        ms.envelope(t, sine(t))


# ---- device stress ----
def test_stress_worst_pair_in_any_order_and_window():
    t = np.linspace(0, 10e-9, 101)
    zero = np.zeros_like(t)
    gd = 1.2 + 0.5 * np.cos(2 * np.pi * 1e9 * t)  # 1.7 V peak, on a sample
    ds = np.where(t < 1e-9, 2.5, 1.0)             # 2.5 V only before 1 ns
    a = ms.stress(t, {"m1_gd": (gd, zero), "m2_ds": (zero, ds)})
    b = ms.stress(t, {"m2_ds": (zero, ds), "m1_gd": (gd, zero)})
    assert a == b == (pytest.approx(2.5), "m2_ds")
    assert ms.stress(t, {"m2_ds": (zero, ds), "m1_gd": (gd, zero)}, window=(2e-9, 10e-9)) == (
        pytest.approx(1.7, rel=1e-3),
        "m1_gd",
    )


def test_stress_garbled_fails():
    t = np.linspace(0, 10e-9, 101)
    v = np.ones_like(t)
    for pairs, window in [
        ({}, None),
        ({"x": (v, v[:-1])}, None),
        ({"x": (v, np.where(t > 5e-9, np.nan, v))}, None),
        ({"x": (v,)}, None),
        ({"x": (v, v)}, (20e-9, 30e-9)),
        ({"x": (v, v)}, (5e-9, 1e-9)),
    ]:
        with pytest.raises(MeasureError):
            ms.stress(t, pairs, window)


# ---- wrdata files ----
@pytest.mark.parametrize("name", ["wrdata_good.txt", "wrdata_header.txt"])
def test_read_wrdata(name):
    d = ms.read_wrdata(CASES / name, ["tp", "tn"])
    assert set(d) == {"t", "tp", "tn"}
    np.testing.assert_array_equal(d["t"], [0, 1e-12, 2e-12, 4e-12])
    np.testing.assert_array_equal(d["tp"], [0.1, 0.2, 0.3, 0.4])
    np.testing.assert_array_equal(d["tn"], [-0.2, -0.1, 0.0, 0.1])


@pytest.mark.parametrize(
    "name, names, match",
    [
        ("wrdata_garbled_line.txt", ["tp", "tn"], "unparsed line"),
        ("wrdata_short_row.txt", ["tp", "tn"], "columns"),
        ("wrdata_scale_mismatch.txt", ["tp", "tn"], "scale column"),
        ("wrdata_nan.txt", ["tp", "tn"], "non-finite"),
        ("wrdata_empty.txt", ["tp", "tn"], "no data"),
        ("wrdata_missing.txt", ["tp", "tn"], "no such file"),
        ("wrdata_good.txt", ["tp"], "columns"),
        ("wrdata_good.txt", ["tp", "tn", "vd"], "columns"),
        ("wrdata_good.txt", [], "names"),
        ("wrdata_good.txt", ["tp", "tp"], "names"),
    ],
)
def test_read_wrdata_bad_input_fails(name, names, match):
    with pytest.raises(MeasureError, match=match):
        ms.read_wrdata(CASES / name, names)


# ---- per-cycle frequency and settling ----
def _stepped(f1, f2, t_step, tau, t_end=2e-6, dt=5e-12):
    """A sine whose frequency moves from f1 to f2 after t_step as f2 + (f1 - f2) exp(-(t - t_step)/tau)."""
    t = np.arange(0.0, t_end, dt)
    f = np.where(t < t_step, f1, f2 + (f1 - f2) * np.exp(-(t - t_step) / tau))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)))
    return t, 0.4 * np.sin(phase)


def test_cycle_frequencies_of_a_sine():
    t = np.arange(0.0, 50e-9, 3e-12)
    tm, f = ms.cycle_frequencies(t, 0.5 * np.sin(2 * np.pi * 1.3e9 * t) + 0.7)
    assert np.allclose(f, 1.3e9, rtol=1e-4)
    assert np.all(np.diff(tm) > 0)


def test_settling_time_known_answer():
    # Settles from 1400 to 1500 MHz with tau = 40 ns: |f - f2| = 1 MHz at tau ln(100) = 184.2 ns.
    t, v = _stepped(1.4e9, 1.5e9, 300e-9, 40e-9)
    tm, f = ms.cycle_frequencies(t, v)
    ts, final = ms.settling_time(tm, f, 300e-9, 1e6, 200e-9)
    assert abs(final - 1.5e9) < 0.2e6
    assert abs(ts - 40e-9 * np.log(100)) < 3e-9
    # falling step, same settling time
    t, v = _stepped(1.5e9, 1.4e9, 300e-9, 40e-9)
    ts_down, _ = ms.settling_time(*ms.cycle_frequencies(t, v), 300e-9, 1e6, 200e-9)
    assert abs(ts_down - 40e-9 * np.log(100)) < 3e-9


def test_settling_time_rejects_bad_input():
    t, v = _stepped(1.4e9, 1.5e9, 300e-9, 40e-9, t_end=600e-9)
    tm, f = ms.cycle_frequencies(t, v)
    with pytest.raises(ms.MeasureError):
        ms.settling_time(tm, f, 300e-9, 0.0, 100e-9)       # no tolerance
    with pytest.raises(ms.MeasureError):
        ms.settling_time(tm, f, 900e-9, 1e6, 100e-9)       # step after the record
    with pytest.raises(ms.MeasureError):
        ms.settling_time(*ms.cycle_frequencies(*_stepped(1.4e9, 1.5e9, 300e-9, 40e-9, t_end=400e-9)),
                         300e-9, 1e5, 60e-9)               # still moving at the end
    with pytest.raises(ms.MeasureError):
        ms.cycle_frequencies(t[:10], v[:10])               # too few cycles


def test_started_tells_a_running_oscillator_from_a_dead_one():
    t = np.arange(0.0, 100e-9, 5e-12)
    running = 0.6 + 0.5 * np.sin(2 * np.pi * 1.2e9 * t)
    dying = 0.6 + 0.5 * np.exp(-t / 3e-9) * np.sin(2 * np.pi * 1.2e9 * t)
    assert ms.started(t, running, 20e-9, 0.02)
    assert not ms.started(t, dying, 20e-9, 0.02)
    # just above and just below the floor
    assert ms.started(t, 0.6 + 0.021 * np.sin(2 * np.pi * 1.2e9 * t), 20e-9, 0.02)
    assert not ms.started(t, 0.6 + 0.019 * np.sin(2 * np.pi * 1.2e9 * t), 20e-9, 0.02)
    with pytest.raises(ms.MeasureError):
        ms.started(t, running, 200e-9, 0.02)
    with pytest.raises(ms.MeasureError):
        ms.started(t, running, 20e-9, 0.0)
    with pytest.raises(ms.MeasureError):
        ms.started(t, np.full_like(t, np.nan), 20e-9, 0.02)


# ---- describing-function admittance ----
def block_current(t, g, c, amplitude=A0, f=F0, third=0.0):
    """Current of G in parallel with C driven by amplitude sin(w t), plus a third harmonic."""
    w = 2 * np.pi * f
    return g * amplitude * np.sin(w * t) + c * amplitude * w * np.cos(w * t) + third * np.sin(3 * w * t)


@pytest.mark.parametrize("make_t", [uniform_t, nonuniform_t])
def test_admittance_recovers_g_and_c(make_t):
    t = make_t(cycles=30, per_cycle=200)
    y = ms.admittance(t, block_current(t, 2e-3, 1.2e-12, third=0.4e-3), A0, F0)
    assert y.real == pytest.approx(2e-3, rel=2e-3)
    assert y.imag / (2 * np.pi * F0) == pytest.approx(1.2e-12, rel=2e-3)


def test_admittance_keeps_a_negative_conductance_and_an_inductive_sign():
    t = uniform_t(cycles=30, per_cycle=200)
    y = ms.admittance(t, block_current(t, -5e-3, -0.4e-12), A0, F0)
    assert y.real == pytest.approx(-5e-3, rel=2e-3) and y.imag < 0


def test_admittance_scales_with_the_stated_amplitude():
    t = uniform_t(cycles=30, per_cycle=200)
    i = block_current(t, 1e-3, 1e-12)
    assert ms.admittance(t, i, A0 / 2, F0) == pytest.approx(2 * ms.admittance(t, i, A0, F0), rel=1e-9)


def test_admittance_third_harmonic_at_three_times_the_frequency():
    t = uniform_t(cycles=30, per_cycle=200)
    i3 = ms.admittance(t, block_current(t, 0.0, 0.0, third=0.5e-3), 1.0, 3 * F0, cycles=60)
    assert i3.real == pytest.approx(0.5e-3, rel=2e-3) and abs(i3.imag) < 1e-6


@pytest.mark.parametrize("bad", ["short", "nan", "amplitude", "frequency", "lengths"])
def test_admittance_rejects_garbled_input(bad):
    t = uniform_t(cycles=30, per_cycle=200)
    i = block_current(t, 1e-3, 1e-12)
    args = [t, i, A0, F0, 20]
    if bad == "short":
        args[4] = 40
    elif bad == "nan":
        i = i.copy()
        i[10] = np.nan
        args[1] = i
    elif bad == "amplitude":
        args[2] = 0.0
    elif bad == "frequency":
        args[3] = -F0
    else:
        args[1] = i[:-5]
    with pytest.raises(MeasureError):
        ms.admittance(*args)


# ---- amplitude through a step ----
def _dipped(dips, t_end=400e-9, dt=5e-12):
    """A 1.5 GHz sine of 0.8 V whose amplitude falls to depth over (start, stop) for each
    (start, stop, depth) in dips."""
    t = np.arange(0.0, t_end, dt)
    a = np.full(t.size, A0)
    for start, stop, depth in dips:
        a[(t >= start) & (t < stop)] = A0 * depth
    return t, a * np.sin(2 * np.pi * F0 * t)


def test_amplitude_ratio_finds_a_dip():
    t, v = _dipped([(150e-9, 170e-9, 0.4)])
    ratio, final = ms.amplitude_ratio_min(t, v, 100e-9, 100e-9, 1.5 / F0)
    assert final == pytest.approx(A0, rel=2e-3)
    assert ratio == pytest.approx(0.4, abs=0.01)


def test_amplitude_ratio_sees_a_stop():
    # The oscillation stops for 15 ns: a window inside the stop reads zero.
    t, v = _dipped([(150e-9, 165e-9, 0.0)])
    ratio, _ = ms.amplitude_ratio_min(t, v, 100e-9, 100e-9, 1.5 / F0)
    assert ratio < 0.01


@pytest.mark.parametrize("dips", [[(150e-9, 170e-9, 0.7), (220e-9, 240e-9, 0.3)],
                                  [(150e-9, 170e-9, 0.3), (220e-9, 240e-9, 0.7)]],
                         ids=["deeper-later", "deeper-first"])
def test_amplitude_ratio_takes_the_deeper_dip_in_either_order(dips):
    t, v = _dipped(dips)
    ratio, _ = ms.amplitude_ratio_min(t, v, 100e-9, 100e-9, 1.5 / F0)
    assert ratio == pytest.approx(0.3, abs=0.01)


def test_amplitude_ratio_ignores_what_came_before_the_step():
    t, v = _dipped([(50e-9, 70e-9, 0.2)])
    ratio, _ = ms.amplitude_ratio_min(t, v, 100e-9, 100e-9, 1.5 / F0)
    assert ratio == pytest.approx(1.0, abs=0.01)


def test_amplitude_ratio_rejects_bad_input():
    t, v = _dipped([])
    with pytest.raises(ms.MeasureError):
        ms.amplitude_ratio_min(t, v, 350e-9, 100e-9, 1.5 / F0)    # step inside the final window
    with pytest.raises(ms.MeasureError):
        ms.amplitude_ratio_min(t, v, 100e-9, 100e-9, 0.0)         # no window
    with pytest.raises(ms.MeasureError):
        ms.amplitude_ratio_min(t, np.zeros_like(t), 100e-9, 100e-9, 1.5 / F0)   # nothing oscillates
    with pytest.raises(ms.MeasureError):
        ms.amplitude_ratio_min(t, v[:-5], 100e-9, 100e-9, 1.5 / F0)             # lengths differ
    with pytest.raises(ms.MeasureError):
        ms.amplitude_ratio_min(t, np.where(t > 200e-9, np.nan, v), 100e-9, 100e-9, 1.5 / F0)


# ---- local Kvco, reach and pushing ----
VT = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]


def test_local_kvco_ratio_known_answer():
    # Kvco -20, -40, -100, -200, -100, -50 MHz/V over 0.2 V steps: ratio 10.
    f = np.cumsum([2000e6, -4e6, -8e6, -20e6, -40e6, -20e6, -10e6])
    assert ms.local_kvcos(VT, f) == pytest.approx([-20e6, -40e6, -100e6, -200e6, -100e6, -50e6])
    assert ms.kvco_local_ratio(VT, f) == pytest.approx(10.0)


def test_local_kvco_ratio_rejects_bad_input():
    f = [2000e6, 1990e6, 1980e6, 1970e6, 1960e6, 1950e6, 1940e6]
    with pytest.raises(ms.MeasureError):
        ms.kvco_local_ratio(VT, f[:-1])                        # a point missing
    with pytest.raises(ms.MeasureError):
        ms.kvco_local_ratio(VT[::-1], f)                       # vtunes falling
    with pytest.raises(ms.MeasureError):
        ms.kvco_local_ratio(VT, f[:3] + [1985e6] + f[4:])      # a segment tuning the other way
    with pytest.raises(ms.MeasureError):
        ms.kvco_local_ratio(VT, f[:2] + [1990e6] + f[3:])      # a flat segment
    with pytest.raises(ms.MeasureError):
        ms.kvco_local_ratio(VT, [float("nan")] + f[1:])


def test_reach_known_answer_and_ratio_in_both_orders():
    # 60 MHz above 0.9 V and 180 MHz below it: ratio 3 whichever side is longer.
    f = [2000e6, 1990e6, 1975e6, 1940e6, 1880e6, 1790e6, 1760e6]
    up, down = ms.reach(VT, f, 0.9)
    assert (up, down) == (pytest.approx(60e6), pytest.approx(180e6))
    assert ms.reach_ratio(VT, f, 0.9) == pytest.approx(3.0)
    mirrored = [2000e6 + 1760e6 - x for x in f[::-1]]
    up, down = ms.reach(VT, mirrored, 0.9)
    assert (up, down) == (pytest.approx(180e6), pytest.approx(60e6))
    assert ms.reach_ratio(VT, mirrored, 0.9) == pytest.approx(3.0)
    # between points, linear: f(1.0) = 1910 MHz
    assert ms.reach(VT, f, 1.0) == (pytest.approx(90e6), pytest.approx(150e6))


def test_reach_rejects_bad_input():
    f = [2000e6, 1990e6, 1975e6, 1940e6, 1880e6, 1790e6, 1760e6]
    with pytest.raises(ms.MeasureError):
        ms.reach(VT, f, 1.6)                                   # outside the sweep
    with pytest.raises(ms.MeasureError):
        ms.reach_ratio(VT, [1760e6] + f[1:-1] + [2000e6], 0.9)  # one reach negative
    with pytest.raises(ms.MeasureError):
        ms.reach(VT, f, None)


def test_pushing_known_answer_and_sign():
    assert ms.pushing(1900e6, 1902e6, 1.7, 1.9) == pytest.approx(10e6)
    assert ms.pushing(1902e6, 1900e6, 1.7, 1.9) == pytest.approx(-10e6)
    with pytest.raises(ms.MeasureError):
        ms.pushing(1900e6, 1902e6, 1.9, 1.7)                   # supplies swapped
    with pytest.raises(ms.MeasureError):
        ms.pushing(0.0, 1902e6, 1.7, 1.9)
    with pytest.raises(ms.MeasureError):
        ms.pushing(None, 1902e6, 1.7, 1.9)


def test_equal_reach_vtune_known_answer():
    # 2000 to 1760 MHz: the middle, 1880 MHz, lies at 1.1 V.
    f = [2000e6, 1990e6, 1975e6, 1940e6, 1880e6, 1790e6, 1760e6]
    assert ms.equal_reach_vtune(VT, f) == pytest.approx(1.1)
    up, down = ms.reach(VT, f, ms.equal_reach_vtune(VT, f))
    assert up == pytest.approx(down)
    # between points: the middle of 2000 and 1800 MHz, 1900 MHz, lies a third of the way from 0.9 to 1.1 V
    g = [2000e6, 1990e6, 1975e6, 1915e6, 1870e6, 1820e6, 1800e6]
    assert ms.equal_reach_vtune(VT, g) == pytest.approx(0.9 + 0.2 * 15 / 45)


def test_equal_reach_vtune_rejects_bad_input():
    with pytest.raises(ms.MeasureError):
        ms.equal_reach_vtune(VT, [1760e6, 1790e6, 1880e6, 1940e6, 1975e6, 1990e6, 2000e6])   # rising
    with pytest.raises(ms.MeasureError):
        ms.equal_reach_vtune(VT[:-1], [2000e6, 1990e6, 1975e6, 1940e6, 1880e6, 1790e6, 1760e6])
