# ------------------------------------------------------------------------------
# sweep.py   order of all 32 settings and vtune monotonicity
# ------------------------------------------------------------------------------
"""The 32 settings at vtune 0.9 V form one ladder of rising frequency, low band code 15 to
code 0 and then high band code 15 to code 0, so the step between the bands counts too."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcosim  # noqa: E402
from vcosim import Point  # noqa: E402
from isstune import measure  # noqa: E402

TRIM = 4                                       # the nominal trim code
VTUNES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)   # V


def main():
    env = vcosim.environment()
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    # code ladder, then vtune at both band edges
    ladder = [Point(band, code, TRIM, 0.9) for band in (0, 1) for code in range(15, -1, -1)]
    tuning = [Point(band, code, TRIM, v) for band, code in ((0, 15), (1, 0)) for v in VTUNES]
    points = list(dict.fromkeys(ladder + tuning))
    results = {r.point: r for r in vcosim.run(points, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, "sweep", vdd)}
    # every point, for the record
    with open(folder / "sweep_points.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["band", "code", "trim", "vtune_v", "f_mhz", "swing_v"])
        for r in results.values():
            w.writerow([r.point.band, r.point.code, r.point.trim, r.point.vtune, f"{r.f_hz / 1e6:.3f}", f"{r.swing_v:.4f}"])
    # figures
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
