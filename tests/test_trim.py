# ------------------------------------------------------------------------------
# test_trim.py   the production trim: codes, ties, bad readings
# ------------------------------------------------------------------------------
"""Tests of isstune.trim: a known code recovered from synthetic readings, swapped and missing
readings rejected. Cases are in tests/cases/trim_cases.json."""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from isstune import trim as tr

ROOT = Path(__file__).resolve().parents[1]
CASES = json.loads((ROOT / "tests" / "cases" / "trim_cases.json").read_text())
PLAN = CASES["plan"]


def slopes():
    """First-order relative slope per trim step at each edge: dC / (2 C_edge)."""
    return PLAN["trim_step_f"] / (2 * PLAN["c_max_f"]), PLAN["trim_step_f"] / (2 * PLAN["c_min_f"])


def readings_for_balance(balance, code_now):
    """Readings at code_now of a true tank whose margins balance at code position `balance`.

    With a = F_lo / 1.1 GHz and b = F_hi / 1.9 GHz (design edges), the margins
    1 - a (1 - x / 2C_max) and b (1 - x / 2C_min) - 1 are equal at added C
    x* = (a + b - 2) / (a / 2C_max + b / 2C_min); the tank's offset from the design is
    off = x* - (balance - nominal) * dC, and its edges at `balance` are the design edges moved by x*.
    The readings follow by the first-order equation f(balance) = f_read (1 - (balance - code_now) s)."""
    a = PLAN["f_lo_hz"] / PLAN["f_cover_lo_hz"]
    b = PLAN["f_hi_hz"] / PLAN["f_cover_hi_hz"]
    x_bal = (a + b - 2) / (a / (2 * PLAN["c_max_f"]) + b / (2 * PLAN["c_min_f"]))
    f_lo_bal = PLAN["f_lo_hz"] * (1 - x_bal / (2 * PLAN["c_max_f"]))
    f_hi_bal = PLAN["f_hi_hz"] * (1 - x_bal / (2 * PLAN["c_min_f"]))
    s_lo, s_hi = slopes()
    u = balance - code_now
    return f_lo_bal / (1 - u * s_lo), f_hi_bal / (1 - u * s_hi)


def true_margin(f_lo, f_hi, code_now, code):
    """min((1.1 GHz - f_lo) / 1.1 GHz, (f_hi - 1.9 GHz) / 1.9 GHz) of the true tank at `code`,
    f(code) = f_read (1 - (code - code_now) s)."""
    s_lo, s_hi = slopes()
    lo = f_lo * (1 - (code - code_now) * s_lo)
    hi = f_hi * (1 - (code - code_now) * s_hi)
    return min(1 - lo / PLAN["f_cover_lo_hz"], hi / PLAN["f_cover_hi_hz"] - 1)


def test_constants_match_the_cases():
    assert tr.C_MAX == PLAN["c_max_f"] and tr.C_MIN == PLAN["c_min_f"]
    assert tr.TRIM_STEP == PLAN["trim_step_f"] and tr.CODE_NOMINAL == PLAN["code_nominal"]
    assert (tr.F_COVER_LO, tr.F_COVER_HI) == (PLAN["f_cover_lo_hz"], PLAN["f_cover_hi_hz"])
    assert (tr.CODE_MIN, tr.CODE_MAX) == (0, 7)


@pytest.mark.parametrize("case", CASES["optimum"], ids=lambda c: f"k{c['code']}-at{c['balance']}-from{c['code_now']}")
def test_recovers_known_code(case):
    now = case["code_now"]
    f_lo, f_hi = readings_for_balance(case["balance"], now)
    # the case itself: k is the true tank's optimum
    assert max(range(8), key=lambda c: true_margin(f_lo, f_hi, now, c)) == case["code"]
    r = tr.trim(f_lo, f_hi, now)
    assert r.code == case["code"]
    assert r.code_before == now
    assert (r.f_lo_before, r.f_hi_before) == (f_lo, f_hi)
    assert r.margin_before == pytest.approx(true_margin(f_lo, f_hi, now, now), rel=1e-9)
    assert r.margin_after == pytest.approx(true_margin(f_lo, f_hi, now, case["code"]), rel=1e-9)
    assert r.margin_after >= r.margin_before
    assert r.in_reserve == (0 < case["code"] < 7)


@pytest.mark.parametrize("case", CASES["tie"], ids=lambda c: f"tie{c['between']}")
def test_tie_goes_to_code_nearer_nominal(case):
    k = case["between"][0]
    f_lo = PLAN["f_lo_hz"]
    m = 1 - f_lo / PLAN["f_cover_lo_hz"]
    # margin_hi at k+1 equal to margin_lo at k: f_hi (1 - dC / 2C_min) = 1.9 GHz (1 + m)
    f_hi = PLAN["f_cover_hi_hz"] * (1 + m) / (1 - PLAN["trim_step_f"] / (2 * PLAN["c_min_f"]))
    assert tr.trim(f_lo, f_hi, k).code == case["code"]


def test_prediction_direction():
    # more code = more C = lower f, the top edge moving about twice as far as the bottom
    lo0, hi0 = tr.predict_edges(1.063e9, 1.968e9, 2, 2)
    lo1, hi1 = tr.predict_edges(1.063e9, 1.968e9, 2, 3)
    assert (lo0, hi0) == (1.063e9, 1.968e9)
    assert lo1 < lo0 and hi1 < hi0
    assert (1 - hi1 / hi0) / (1 - lo1 / lo0) == pytest.approx(5.9 / 2.5)
    assert (1 - lo1 / lo0) == pytest.approx(0.12 / (2 * 5.9))


def test_margins_signs():
    m_lo, m_hi = tr.margins(1.05e9, 1.95e9)
    assert m_lo == pytest.approx(0.05 / 1.1) and m_hi == pytest.approx(0.05 / 1.9)
    m_lo, m_hi = tr.margins(1.15e9, 1.85e9)
    assert m_lo < 0 and m_hi < 0


@pytest.mark.parametrize("f_lo, f_hi", [(1.968e9, 1.063e9), (1.5e9, 1.5e9)])
def test_swapped_band_edges_fail(f_lo, f_hi):
    with pytest.raises(ValueError, match="wrong order"):
        tr.trim(f_lo, f_hi, 2)


@pytest.mark.parametrize(
    "f_lo, f_hi",
    [(None, 1.968e9), (1.063e9, None), (math.nan, 1.968e9), (1.063e9, math.inf), (-1.063e9, 1.968e9),
     (0.0, 1.968e9), ("x", 1.968e9)],
)
def test_missing_or_bad_reading_fails(f_lo, f_hi):
    with pytest.raises(ValueError):
        tr.trim(f_lo, f_hi, 2)


@pytest.mark.parametrize("code", [-1, 8, 2.0, True, None])
def test_bad_current_code_fails(code):
    with pytest.raises(ValueError):
        tr.trim(1.063e9, 1.968e9, code)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "isstune.trim", *args], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def test_cli_prints_code_and_margins():
    f_lo, f_hi = readings_for_balance(5.0, 1)
    p = run_cli("--f-lo", repr(f_lo), "--f-hi", repr(f_hi), "--code", "1")
    assert p.returncode == 0, p.stderr
    out = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert out["trim_code"] == "5"
    for name in ("margin_lo_before_pct", "margin_hi_before_pct", "margin_lo_after_pct", "margin_hi_after_pct"):
        assert math.isfinite(float(out[name]))


@pytest.mark.parametrize("args", [("--f-lo", "1.968e9", "--f-hi", "1.063e9"), ("--f-lo", "nan", "--f-hi", "1.968e9")])
def test_cli_rejects_bad_readings(args):
    p = run_cli(*args, "--code", "2")
    assert p.returncode != 0 and "trim_code" not in p.stdout
    assert "error" in p.stderr


def test_cli_rejects_missing_reading():
    p = run_cli("--f-lo", "1.063e9", "--code", "2")
    assert p.returncode != 0 and "trim_code" not in p.stdout


# ---- trim on the model's edges ----
def lc_edges(c_lo, c_hi, step=0.12e-12, l_lo=4.0e-9, l_hi=2.66e-9):
    """Edges of an LC tank at every trim code: f = 1 / (2 pi sqrt(L (C + code step)))."""
    f = lambda l, c: 1 / (2 * math.pi * math.sqrt(l * c))  # noqa: E731
    return (tuple(f(l_lo, c_lo + k * step) for k in range(8)), tuple(f(l_hi, c_hi + k * step) for k in range(8)))


def best_code(lo, hi):
    return max(range(8), key=lambda c: min(tr.margins(lo[c], hi[c])))


@pytest.mark.parametrize("offset_pf", [-0.35, -0.1, 0.0, 0.2, 0.4])
@pytest.mark.parametrize("code_now", [1, 4, 6])
def test_model_trim_recovers_the_known_code(offset_pf, code_now):
    """The model of the die's own tank: every code's edges are predicted exactly."""
    lo, hi = lc_edges(5.16e-12 + offset_pf * 1e-12, 1.97e-12 + offset_pf * 1e-12)
    r = tr.trim(lo[code_now], hi[code_now], code_now, tr.ModelEdges(lo, hi))
    assert r.code == best_code(lo, hi)
    assert r.f_lo_after == pytest.approx(lo[r.code], rel=1e-12)
    assert r.f_hi_after == pytest.approx(hi[r.code], rel=1e-12)


@pytest.mark.parametrize("offset_pf", [-0.3, 0.3])
def test_model_of_another_tank_still_balances_the_margins(offset_pf):
    """A model 0.3 pF off the die picks the best code or its neighbour."""
    model = tr.ModelEdges(*lc_edges(5.16e-12, 1.97e-12))
    lo, hi = lc_edges(5.16e-12 + offset_pf * 1e-12, 1.97e-12 + offset_pf * 1e-12)
    r = tr.trim(lo[4], hi[4], 4, model)
    assert abs(r.code - best_code(lo, hi)) <= 1


def test_model_trim_moves_a_fast_tank_up_and_a_slow_tank_down():
    fast = lc_edges(4.86e-12, 1.67e-12)    # less C: both edges high, so more trim C
    slow = lc_edges(5.46e-12, 2.27e-12)
    nominal = best_code(*lc_edges(5.16e-12, 1.97e-12))
    assert tr.trim(fast[0][4], fast[1][4], 4, tr.ModelEdges(*fast)).code > nominal
    assert tr.trim(slow[0][4], slow[1][4], 4, tr.ModelEdges(*slow)).code < nominal


def test_model_trim_rejects_swapped_and_missing_readings():
    model = tr.ModelEdges(*lc_edges(5.16e-12, 1.97e-12))
    lo, hi = model.f_lo[4], model.f_hi[4]
    with pytest.raises(ValueError, match="wrong order"):
        tr.trim(hi, lo, 4, model)
    with pytest.raises(ValueError, match="missing"):
        tr.trim(None, hi, 4, model)
    with pytest.raises(ValueError, match="non-finite"):
        tr.trim(lo, float("nan"), 4, model)


@pytest.mark.parametrize("damage", ["short", "rising", "nan", "swapped"])
def test_garbled_model_edges_fail(damage):
    lo, hi = (list(x) for x in lc_edges(5.16e-12, 1.97e-12))
    if damage == "short":
        lo = lo[:7]
    elif damage == "rising":
        lo[3], lo[4] = lo[4], lo[3]
    elif damage == "nan":
        hi[2] = float("nan")
    else:
        lo, hi = hi, lo
    with pytest.raises(ValueError):
        tr.ModelEdges(tuple(lo), tuple(hi))


def test_trim_refuses_a_model_of_the_wrong_type():
    with pytest.raises(ValueError, match="ModelEdges"):
        tr.trim(1.05e9, 1.95e9, 4, {"f_lo": (1.0,) * 8})
