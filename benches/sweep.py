# ------------------------------------------------------------------------------
# sweep.py   order of all 32 settings, tuning shape and pushing
# ------------------------------------------------------------------------------
"""The 32 settings at V_cal form one ladder of rising frequency, low band code 15 to code 0
and then high band code 15 to code 0, so the step between the bands counts too. The two
coverage-edge codes (low band code 15, high band code 0) are also swept in vtune, for the
local Kvco and the reach from V_cal, and run at vdd +- 0.1 V at V_cal for the pushing."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcosim  # noqa: E402
from vcosim import Point  # noqa: E402
from isstune import measure  # noqa: E402
from isstune.model import V_CAL  # noqa: E402

TRIM = 4                                       # the nominal trim code
VTUNES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)   # V
EDGE_CODES = ((0, 15), (1, 0))                 # (band, code) of the two coverage edges
PUSH_DV = 0.1                                  # V, supply step each way


def main():
    env = vcosim.environment()
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    # code ladder, then vtune at both band edges
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vtunes = tuple(sorted(set(VTUNES) | {V_CAL}))
    ladder = [Point(band, code, TRIM, V_CAL) for band in (0, 1) for code in range(15, -1, -1)]
    tuning = {edge: [Point(*edge, TRIM, v) for v in vtunes] for edge in EDGE_CODES}
    points = list(dict.fromkeys(ladder + [p for row in tuning.values() for p in row]))
    results = {(r.point, vdd): r for r in vcosim.run(points, header, netlist, folder, "sweep", vdd)}

    # ---- pushing: the edge codes at V_cal, supply stepped both ways ----
    at_cal = [Point(*edge, TRIM, V_CAL) for edge in EDGE_CODES]
    for sign, tag in ((-1, "low"), (1, "high")):
        supply = round(vdd + sign * PUSH_DV, 4)
        results |= {(r.point, supply): r for r in vcosim.run(at_cal, header, netlist, folder, f"sweep_vdd_{tag}", supply)}

    # ---- every point, for the record ----
    with open(folder / "sweep_points.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["band", "code", "trim", "vtune_v", "vdd_v", "f_mhz", "swing_v"])
        for (p, supply), r in results.items():
            w.writerow([p.band, p.code, p.trim, p.vtune, supply, f"{r.f_hz / 1e6:.3f}", f"{r.swing_v:.4f}"])

    # ---- ladder ----
    rising = [results[(p, vdd)].f_hz for p in ladder]
    steps = [b - a for a, b in zip(rising, rising[1:])]
    print(f"reversals = {measure.monotonic_reversals(rising, decreasing=False)}")
    print(f"step_min_mhz = {min(steps) / 1e6:.6g}")
    print(f"f_low_mhz = {rising[0] / 1e6:.6g}")
    print(f"f_high_mhz = {rising[-1] / 1e6:.6g}")

    # ---- tuning shape and pushing at the edge codes ----
    vtune_reversals, local_ratios, reach_ratios, pushings = 0, [], [], []
    for (band, code), row in tuning.items():
        tag = f"{'hb' if band else 'lb'}{code}"
        f = [results[(p, vdd)].f_hz for p in row]
        vtune_reversals += measure.monotonic_reversals(f, decreasing=True)
        local = measure.local_kvcos(vtunes, f)
        up, down = measure.reach(vtunes, f, V_CAL)
        push = measure.pushing(results[(at_cal[EDGE_CODES.index((band, code))], round(vdd - PUSH_DV, 4))].f_hz,
                               results[(at_cal[EDGE_CODES.index((band, code))], round(vdd + PUSH_DV, 4))].f_hz,
                               vdd - PUSH_DV, vdd + PUSH_DV)
        local_ratios.append(measure.kvco_local_ratio(vtunes, f))
        reach_ratios.append(measure.reach_ratio(vtunes, f, V_CAL))
        pushings.append(push)
        print(f"kvco_local_{tag}_min_mhz_per_v = {min(abs(local)) / 1e6:.6g}")
        print(f"kvco_local_{tag}_max_mhz_per_v = {max(abs(local)) / 1e6:.6g}")
        print(f"reach_up_{tag}_mhz = {up / 1e6:.6g}")
        print(f"reach_down_{tag}_mhz = {down / 1e6:.6g}")
        print(f"pushing_{tag}_mhz_per_v = {push / 1e6:.6g}")
    print(f"vtune_reversals = {vtune_reversals}")
    print(f"kvco_local_ratio = {max(local_ratios):.6g}")
    print(f"reach_ratio = {max(reach_ratios):.6g}")
    print(f"pushing_mhz_per_v = {max(pushings, key=abs) / 1e6:.6g}")
    print(f"v_cal_v = {V_CAL:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcosim.SimError, ValueError) as failure:
        print(f"sweep bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
