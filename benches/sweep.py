# ------------------------------------------------------------------------------
# sweep.py   order of all 32 settings and vtune monotonicity
# ------------------------------------------------------------------------------
"""Bench sweep: the main function at the typical corner (signoff command bench).

All 32 band and code settings at vtune 0.9 V, trim code 4 (nominal), listed in the order of their
planned frequency (low band code 15 up to code 0, then high band code 15 up to code 0):
reversals counts adjacent settings whose frequencies are in the wrong order. Then 7 vtune
points from 0.3 to 1.5 V at low band code 15 and at high band code 0: vtune_reversals
counts adjacent points whose frequency does not fall as vtune rises. Every figure comes
from this run's ngspice transients.
"""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcosim  # noqa: E402
from vcosim import Point  # noqa: E402
from isstune import measure  # noqa: E402

TRIM = 4                       # the nominal trim code
VTUNES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)


def main():
    env = vcosim.environment()
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    ladder = [Point(band, code, TRIM, 0.9) for band in (0, 1) for code in range(15, -1, -1)]
    tuning = [Point(band, code, TRIM, v) for band, code in ((0, 15), (1, 0)) for v in VTUNES]
    points = list(dict.fromkeys(ladder + tuning))
    results = {r.point: r for r in vcosim.run(points, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, "sweep", vdd)}
    with open(folder / "sweep_points.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["band", "code", "trim", "vtune_v", "f_mhz", "swing_v"])
        for r in results.values():
            w.writerow([r.point.band, r.point.code, r.point.trim, r.point.vtune, f"{r.f_hz / 1e6:.3f}", f"{r.swing_v:.4f}"])
    rising = [results[p].f_hz for p in ladder]
    reversals = measure.monotonic_reversals(rising, decreasing=False)
    vtune_reversals = sum(measure.monotonic_reversals([results[p].f_hz for p in tuning[k:k + len(VTUNES)]], decreasing=True)
                          for k in (0, len(VTUNES)))
    steps = [b - a for a, b in zip(rising, rising[1:])]
    print(f"reversals = {reversals}")
    print(f"vtune_reversals = {vtune_reversals}")
    print(f"step_min_mhz = {min(steps) / 1e6:.6g}")
    print(f"f_low_mhz = {rising[0] / 1e6:.6g}")
    print(f"f_high_mhz = {rising[-1] / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcosim.SimError, ValueError) as failure:
        print(f"sweep bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
