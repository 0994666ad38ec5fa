# ------------------------------------------------------------------------------
# trim.py   production trim from two band-edge readings
# ------------------------------------------------------------------------------
"""Readings, both from the buffer at the current trim code:
  f_lo = low band, code 15, vtune 1.5 V  (lowest frequency of the macro)
  f_hi = high band, code 0, vtune 0.3 V  (highest frequency of the macro)

From readings at code_now the edges at any code are predicted with the model's own edges,
  f(code) = f_read * f_model(code) / f_model(code_now),
so the model's sensitivity to each trim step stands for the tank's. Without a model, the
first-order step df / f = -dC / (2 C_edge) stands in:
  f(code) = f_read * (1 - (code - code_now) * dC / (2 C_edge)).
Coverage margins against 1.1 to 1.9 GHz:
  margin_lo = (1.1 GHz - f_lo) / 1.1 GHz,   margin_hi = (f_hi - 1.9 GHz) / 1.9 GHz.
The trim code maximises min(margin_lo, margin_hi); of equal ones, the code nearer nominal.
"""

from __future__ import annotations

import argparse
import math
import operator
import sys
from dataclasses import dataclass

__all__ = [
    "F_COVER_LO",
    "F_COVER_HI",
    "C_MAX",
    "C_MIN",
    "TRIM_STEP",
    "CODE_MIN",
    "CODE_MAX",
    "CODE_NOMINAL",
    "TrimResult",
    "ModelEdges",
    "predict_edges",
    "margins",
    "trim",
    "main",
]

# Coverage to hold after trim (specification, coverage row).
F_COVER_LO = 1.1e9  # Hz
F_COVER_HI = 1.9e9  # Hz

# Tank sensitivities, as built: the edges' slopes per trim step in the tune bench at tt
# (1.02% low, 2.40% high per 0.12 pF step, extracted blocks) give the effective C_edge.
C_MAX = 5.9e-12  # F, total differential tank C at the low edge (low band, code 15, vtune 1.5 V)
C_MIN = 2.5e-12  # F, total differential tank C at the high edge (high band, code 0, vtune 0.3 V)
TRIM_STEP = 0.12e-12  # F differential per trim code; more code = more C = lower f
CODE_MIN, CODE_MAX = 0, 7  # three binary trim bits
CODE_NOMINAL = 4  # the typical corner's code: slow corners trim to 1, fast ones to 6

# Margins closer than this (a fraction, far below any reading's resolution) count as equal.
TIE = 1e-9


@dataclass(frozen=True)
class TrimResult:
    """Trim code with both predicted edges and margins, at the reading's code and after trim."""

    code_before: int
    f_lo_before: float
    f_hi_before: float
    margin_lo_before: float
    margin_hi_before: float
    code: int
    f_lo_after: float
    f_hi_after: float
    margin_lo_after: float
    margin_hi_after: float

    @property
    def margin_before(self) -> float:
        """Coverage margin at the reading's code: min(margin_lo, margin_hi)."""
        return min(self.margin_lo_before, self.margin_hi_before)

    @property
    def margin_after(self) -> float:
        """Coverage margin at the trim code: min(margin_lo, margin_hi)."""
        return min(self.margin_lo_after, self.margin_hi_after)

    @property
    def in_reserve(self) -> bool:
        """True when the code leaves a step either way: CODE_MIN < code < CODE_MAX."""
        return CODE_MIN < self.code < CODE_MAX


@dataclass(frozen=True)
class ModelEdges:
    """The model's two edges at every trim code, Hz: f_lo[code], f_hi[code]."""

    f_lo: tuple
    f_hi: tuple

    def __post_init__(self):
        count = CODE_MAX - CODE_MIN + 1
        for name in ("f_lo", "f_hi"):
            values = getattr(self, name)
            if values is None or len(values) != count:
                raise ValueError(f"model {name}: expected {count} edges, one a trim code")
            checked = tuple(_reading(f"model {name}[{k}]", v) for k, v in enumerate(values))
            if any(b >= a for a, b in zip(checked, checked[1:])):
                raise ValueError(f"model {name}: edges must fall as the trim code rises: {checked}")
            object.__setattr__(self, name, checked)
        if any(lo >= hi for lo, hi in zip(self.f_lo, self.f_hi)):
            raise ValueError("model edges in the wrong order: f_lo >= f_hi at some code")


def _reading(name: str, f) -> float:
    """A frequency reading: present, finite and positive."""
    if f is None:
        raise ValueError(f"{name}: missing reading")
    if isinstance(f, bool):
        raise ValueError(f"{name}: a boolean is not a reading")
    try:
        x = float(f)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {f!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name}: non-finite reading ({x})")
    if x <= 0.0:
        raise ValueError(f"{name}: non-positive reading ({x:.6g} Hz)")
    return x


def _trim_code(name: str, code) -> int:
    """A trim code: an integer in CODE_MIN..CODE_MAX."""
    try:
        c = None if isinstance(code, bool) else operator.index(code)
    except TypeError:
        c = None
    if c is None or not CODE_MIN <= c <= CODE_MAX:
        raise ValueError(f"{name}: expected an integer {CODE_MIN}..{CODE_MAX}, got {code!r}")
    return c


def _readings(f_lo, f_hi) -> tuple[float, float]:
    """Both readings checked, and in order: f_lo < f_hi (else the band edges are swapped)."""
    f_lo, f_hi = _reading("f_lo", f_lo), _reading("f_hi", f_hi)
    if f_lo >= f_hi:
        raise ValueError(
            f"band edges in the wrong order: f_lo {f_lo:.6g} Hz >= f_hi {f_hi:.6g} Hz (swapped readings?)"
        )
    return f_lo, f_hi


def predict_edges(f_lo, f_hi, code_now: int, code: int, model: ModelEdges | None = None) -> tuple[float, float]:
    """Edges at `code` from readings at `code_now`: with a model,
    f_lo(code) = f_lo * model.f_lo[code] / model.f_lo[code_now] (and so for f_hi); without,
    f_lo(code) = f_lo * (1 - (code - code_now) * TRIM_STEP / (2 C_MAX)),
    f_hi(code) = f_hi * (1 - (code - code_now) * TRIM_STEP / (2 C_MIN))."""
    f_lo, f_hi = _readings(f_lo, f_hi)
    code_now = _trim_code("code_now", code_now)
    code = _trim_code("code", code)
    if model is not None:
        return (f_lo * model.f_lo[code] / model.f_lo[code_now],
                f_hi * model.f_hi[code] / model.f_hi[code_now])
    steps = code - code_now
    return (
        f_lo * (1.0 - steps * TRIM_STEP / (2.0 * C_MAX)),
        f_hi * (1.0 - steps * TRIM_STEP / (2.0 * C_MIN)),
    )


def margins(f_lo, f_hi) -> tuple[float, float]:
    """Relative coverage margins (fractions; negative = not covered):
    margin_lo = (F_COVER_LO - f_lo) / F_COVER_LO,  margin_hi = (f_hi - F_COVER_HI) / F_COVER_HI."""
    f_lo, f_hi = _readings(f_lo, f_hi)
    return (F_COVER_LO - f_lo) / F_COVER_LO, (f_hi - F_COVER_HI) / F_COVER_HI


def trim(f_lo, f_hi, code_now: int = CODE_NOMINAL, model: ModelEdges | None = None) -> TrimResult:
    """Trim code = argmax over code in CODE_MIN..CODE_MAX of min(margin_lo, margin_hi) of the
    edges predicted by predict_edges() from readings at code_now; margins within TIE count as
    equal and go to the code nearer CODE_NOMINAL."""
    if model is not None and not isinstance(model, ModelEdges):
        raise ValueError(f"model: expected ModelEdges, got {type(model).__name__}")
    f_lo, f_hi = _readings(f_lo, f_hi)
    code_now = _trim_code("code_now", code_now)
    best_code, best_margin = None, -math.inf
    # Visit codes nearest nominal first, so an equal margin keeps the nearer code.
    for code in sorted(range(CODE_MIN, CODE_MAX + 1), key=lambda c: (abs(c - CODE_NOMINAL), c)):
        m = min(margins(*predict_edges(f_lo, f_hi, code_now, code, model)))
        if m > best_margin + TIE:
            best_code, best_margin = code, m
    lo_after, hi_after = predict_edges(f_lo, f_hi, code_now, best_code, model)
    m_lo_before, m_hi_before = margins(f_lo, f_hi)
    m_lo_after, m_hi_after = margins(lo_after, hi_after)
    return TrimResult(
        code_before=code_now,
        f_lo_before=f_lo,
        f_hi_before=f_hi,
        margin_lo_before=m_lo_before,
        margin_hi_before=m_hi_before,
        code=best_code,
        f_lo_after=lo_after,
        f_hi_after=hi_after,
        margin_lo_after=m_lo_after,
        margin_hi_after=m_hi_after,
    )


def main(argv: list[str] | None = None) -> int:
    """Command line: readings in Hz and the current code in, `name = number` lines out
    (margins in percent, edges in MHz). Exit 1 on a rejected reading."""
    p = argparse.ArgumentParser(prog="python3 -m isstune.trim", description=__doc__.splitlines()[0])
    p.add_argument("--f-lo", type=float, required=True, help="low band, code 15, vtune 1.5 V (Hz)")
    p.add_argument("--f-hi", type=float, required=True, help="high band, code 0, vtune 0.3 V (Hz)")
    p.add_argument("--code", type=int, default=CODE_NOMINAL, help="trim code of the readings")
    a = p.parse_args(argv)
    try:
        r = trim(a.f_lo, a.f_hi, a.code)
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    lines = [
        ("trim_code", r.code),
        ("trim_code_before", r.code_before),
        ("f_lo_before_mhz", f"{r.f_lo_before / 1e6:.3f}"),
        ("f_hi_before_mhz", f"{r.f_hi_before / 1e6:.3f}"),
        ("margin_lo_before_pct", f"{100 * r.margin_lo_before:.4f}"),
        ("margin_hi_before_pct", f"{100 * r.margin_hi_before:.4f}"),
        ("margin_before_pct", f"{100 * r.margin_before:.4f}"),
        ("f_lo_after_mhz", f"{r.f_lo_after / 1e6:.3f}"),
        ("f_hi_after_mhz", f"{r.f_hi_after / 1e6:.3f}"),
        ("margin_lo_after_pct", f"{100 * r.margin_lo_after:.4f}"),
        ("margin_hi_after_pct", f"{100 * r.margin_hi_after:.4f}"),
        ("margin_after_pct", f"{100 * r.margin_after:.4f}"),
        ("trim_in_reserve", int(r.in_reserve)),
    ]
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
