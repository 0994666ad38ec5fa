#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_bandsel_cases.py   LC tables for the band-select bench
# ------------------------------------------------------------------------------
"""Writes the band-select bench's own tables, tests/cases/bandsel_*.csv, from an ideal LC tank
f = 1 / (2 pi sqrt(L (C_band + code C_unit + C_var(vtune)))), with a varactor linear in vtune.

    python3 tests/cases/make_bandsel_cases.py
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
VTUNES = (0.3, 0.6, 0.9, 1.2, 1.5)
CODES = range(16)


@dataclass(frozen=True)
class Tank:
    l_low: float                      # H, low band
    l_high: float                     # H, high band
    c_low: float                      # F at code 0 and vtune 0.9 V, low band
    c_high: float                     # F at code 0 and vtune 0.9 V, high band
    c_unit: float                     # F per code step
    c_swing: float                    # F, varactor change from vtune 0.9 V to 1.5 V
    up_share: float = 1.0             # change from 0.9 V to 0.3 V, as a share of c_swing


# ---------------------------------------------------------------------------------------------
# tank


def frequency(tank: Tank, band: int, code: int, vtune: float) -> float:
    inductance = tank.l_high if band else tank.l_low
    c_band = tank.c_high if band else tank.c_low
    share = 1.0 if vtune >= 0.9 else tank.up_share
    capacitance = c_band + code * tank.c_unit + share * tank.c_swing * (vtune - 0.9) / 0.6
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def capacitance(f_hz: float, inductance: float) -> float:
    return 1.0 / ((2.0 * math.pi * f_hz) ** 2 * inductance)


def tank_from_edges(f_low0, f_low15, f_high0, f_high15, l_low, c_swing) -> Tank:
    """The tank whose four corner settings sit at the given frequencies at vtune 0.9 V."""
    c_low = capacitance(f_low0, l_low)
    c_unit = (capacitance(f_low15, l_low) - c_low) / 15.0
    ratio = (f_high0 / f_high15) ** 2
    c_high = 15.0 * c_unit / (ratio - 1.0)
    l_high = 1.0 / ((2.0 * math.pi * f_high0) ** 2 * c_high)
    return Tank(l_low, l_high, c_low, c_high, c_unit, c_swing)


def band_overlap(tank: Tank) -> float:
    return frequency(tank, 0, 0, 0.3) - frequency(tank, 1, 15, 1.5)


def least_code_overlap(tank: Tank) -> float:
    return min(frequency(tank, band, code + 1, 0.3) - frequency(tank, band, code, 1.5)
               for band in (0, 1) for code in range(15))


def bisect(function, low, high, goal, steps=200):
    """x in [low, high] where the increasing or decreasing function reaches goal."""
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) < goal) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---------------------------------------------------------------------------------------------
# cases

# typical corner at vtune 0.9 V: low band 1390 to 1090 MHz, high band 1870 to 1410 MHz
EDGES = dict(f_low0=1390e6, f_low15=1090e6, f_high0=1870e6, f_high15=1410e6, l_low=4.0e-9)
BASE = tank_from_edges(c_swing=0.22e-12, **EDGES)


def band_overlap_20mhz() -> Tank:
    """High band code 15 moved so that the band overlap is exactly 20 MHz."""
    def overlap(f_high15):
        return band_overlap(tank_from_edges(**{**EDGES, "f_high15": f_high15}, c_swing=BASE.c_swing))
    f_high15 = bisect(overlap, 1380e6, 1480e6, 20e6)
    return tank_from_edges(**{**EDGES, "f_high15": f_high15}, c_swing=BASE.c_swing)


def code_overlap_20mhz() -> Tank:
    """Varactor swing cut so that the least overlap of adjacent codes is exactly 20 MHz."""
    swing = bisect(lambda s: least_code_overlap(replace(BASE, c_swing=s)), 0.05e-12, 0.4e-12, 20e6)
    return replace(BASE, c_swing=swing)


def reach_skew() -> Tank:
    """High band code 15 moved up to 1480 MHz and the varactor swing set for a 20 MHz band
    overlap; low band code 0 then tunes 1.8 times as far as high band code 15, and the midpoint
    of the two readings at 0.9 V lies below the high band's reach."""
    edges = {**EDGES, "f_high15": 1480e6}
    swing = bisect(lambda s: band_overlap(tank_from_edges(**edges, c_swing=s)), 0.05e-12, 0.6e-12, 20e6)
    return tank_from_edges(**edges, c_swing=swing)


def steep_band_overlap_20mhz() -> Tank:
    """A varactor that moves a quarter as far from 0.9 V to 0.3 V as from 0.9 V to 1.5 V, as
    the drawn pair does, with high band code 15 moved for a band overlap of exactly 20 MHz."""
    def tank(f_high15):
        return replace(tank_from_edges(**{**EDGES, "f_high15": f_high15}, c_swing=0.35e-12), up_share=0.25)
    f_high15 = bisect(lambda f: band_overlap(tank(f)), 1300e6, 1480e6, 20e6)
    return tank(f_high15)


CASES = {
    "bandsel_band_overlap_20mhz": (band_overlap_20mhz, "band overlap exactly 20 MHz"),
    "bandsel_code_overlap_20mhz": (code_overlap_20mhz, "least adjacent-code overlap exactly 20 MHz"),
    "bandsel_reach_skew":         (reach_skew, "low band code 0 tuning 1.8 times as far as high band code 15, 20 MHz band overlap"),
    "bandsel_steep_overlap_20mhz": (steep_band_overlap_20mhz, "varactor reaching a quarter as far up as down, band overlap exactly 20 MHz"),
}


# ---------------------------------------------------------------------------------------------
# output


def write_table(path: Path, tank: Tank, note: str) -> None:
    lines = [
        "# generated by tests/cases/make_bandsel_cases.py: do not edit",
        f"# {note}; ideal LC tank, L_low {tank.l_low * 1e9:.4f} nH, L_high {tank.l_high * 1e9:.4f} nH, "
        f"C_unit {tank.c_unit * 1e12:.5f} pF, varactor +-{tank.c_swing * 1e12:.5f} pF"
        + (f", up share {tank.up_share:g}" if tank.up_share != 1.0 else ""),
        "band,code,vtune_v,f_hz",
    ]
    for band in (0, 1):
        for code in CODES:
            for vtune in VTUNES:
                lines.append(f"{band},{code},{vtune:.1f},{frequency(tank, band, code, vtune):.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main() -> None:
    for name, (build, note) in CASES.items():
        tank = build()
        write_table(HERE / f"{name}.csv", tank, note)
        print(f"{name}: band overlap {band_overlap(tank) / 1e6:.3f} MHz, "
              f"least code overlap {least_code_overlap(tank) / 1e6:.3f} MHz")


if __name__ == "__main__":
    main()
