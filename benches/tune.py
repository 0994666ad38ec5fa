# ------------------------------------------------------------------------------
# tune.py   coverage, overlap, Kvco, swing after trim
# ------------------------------------------------------------------------------
"""The trim readings are taken at 27 C and 1.8 V and the trim code is picked with the
sensitivities of this corner's model, built from this run's own block simulations; the model
is then held to the 24 points after trim (model_err_pct). Every figure comes from this run's
ngspice output at this corner."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcosim  # noqa: E402
from vcosim import Point  # noqa: E402
from isstune import measure, spice, trim  # noqa: E402
from isstune import model as tank  # noqa: E402
from isstune.blocks import BlockError  # noqa: E402

CODES = (0, 1, 7, 8, 14, 15)   # band ends and MSB transitions
V_LO, V_HI = 0.3, 1.5          # V, tuning range
TRIM_NOMINAL = trim.CODE_NOMINAL
T_TRIM, VDD_TRIM = 27, 1.8     # the production trim's conditions


def edges(code_trim):
    """The two coverage edges: low band code 15 at 1.5 V, high band code 0 at 0.3 V."""
    return Point(0, 15, code_trim, V_HI), Point(1, 0, code_trim, V_LO)


def log(*words):
    print(*words, file=sys.stderr)


def main():
    env = vcosim.environment()
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # ---- this corner's model, from block simulations ----
    model = tank.build(header, netlist, folder / "model", vdd, None, corner_temp=float(os.environ["SIGNOFF_TEMP"]),
                       vtunes=(V_LO, V_HI))
    sensitivities = trim.ModelEdges(*model.model_edges())

    # ---- production trim at 27 C and 1.8 V, readings from the buffer outputs ----
    (folder / "points_total").write_text("26\n")   # at most 26 points; the readings share the pre-trim edges' names
    readings = vcosim.run(list(edges(TRIM_NOMINAL)), header, netlist, folder, "trim_readings", VDD_TRIM, T_TRIM)
    f_lo, f_hi = (r.f_out_hz for r in readings)
    chosen = trim.trim(f_lo, f_hi, TRIM_NOMINAL, sensitivities)
    code = chosen.code
    log(f"trim readings at {T_TRIM} C, {VDD_TRIM} V: {f_lo / 1e6:.2f} and {f_hi / 1e6:.2f} MHz; trim code {code}")

    # ---- the corner: pre-trim edges, then every sampled point after trim ----
    pre = list(edges(TRIM_NOMINAL))
    after = [Point(band, c, code, v) for band in (0, 1) for c in CODES for v in (V_LO, V_HI)]
    points = list(dict.fromkeys(pre + after))
    (folder / "points_total").write_text(f"{len(points)}\n")
    results = {r.point: r for r in vcosim.run(points, header, netlist, folder, "corner", vdd)}

    with open(folder / "tune_points.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["band", "code", "trim", "vtune_v", "f_mhz", "swing_v", "out_v", "idd_ma", "stress_v", "stress_at",
                    "f_model_mhz"])
        for r in results.values():
            p = r.point
            f_model = model.f(p.band, p.code, p.trim, p.vtune)
            w.writerow([p.band, p.code, p.trim, p.vtune, f"{r.f_hz / 1e6:.3f}", f"{r.swing_v:.4f}", f"{r.out_v:.4f}",
                        f"{r.idd_a * 1e3:.4f}", f"{r.stress_v:.4f}", r.stress_at, f"{f_model / 1e6:.3f}"])

    def f(band, c, v, t=code):
        return results[Point(band, c, t, v)].f_hz

    ranges = {band: {c: (f(band, c, V_HI), f(band, c, V_LO)) for c in CODES} for band in (0, 1)}
    overlaps = [measure.least_overlap(ranges[band]) for band in (0, 1)]
    band_overlap = measure.overlap(ranges[0][0], ranges[1][15])
    least = min([o[0] for o in overlaps] + [band_overlap])
    kvcos = [measure.kvco(f(band, c, V_LO), f(band, c, V_HI), V_LO, V_HI) for band in (0, 1) for c in CODES]
    swept = [results[p] for p in after]
    model_err = max(abs(model.f(p.band, p.code, p.trim, p.vtune) - results[p].f_hz) / results[p].f_hz for p in after)
    worst = max(results.values(), key=lambda r: r.stress_v)
    log(f"least overlaps: low band {overlaps[0]}, high band {overlaps[1]}, bands {band_overlap / 1e6:.2f} MHz")
    log(f"largest device stress {worst.stress_v:.3f} V at {worst.stress_at} ({worst.point.name})")

    figures = {
        "f_min_mhz": min(r.f_hz for r in swept) / 1e6,
        "f_max_mhz": max(r.f_hz for r in swept) / 1e6,
        "overlap_mhz": least / 1e6,
        "kvco_spread": measure.spread(kvcos),
        "kvco_min_mhz_per_v": min(abs(k) for k in kvcos) / 1e6,
        "kvco_max_mhz_per_v": max(abs(k) for k in kvcos) / 1e6,
        "swing_min_v": min(r.swing_v for r in swept),
        "swing_max_v": max(r.swing_v for r in swept),
        "out_min_v": min(r.out_v for r in swept),
        "idd_ma": max(r.idd_a for r in swept) * 1e3,
        "f_min_pretrim_mhz": results[pre[0]].f_hz / 1e6,
        "f_max_pretrim_mhz": results[pre[1]].f_hz / 1e6,
        "trim_code": code,
        "model_err_pct": 100 * model_err,
        "stress_max_v": worst.stress_v,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, BlockError, tank.ModelError, ValueError) as failure:
        log(f"tune bench failed: {failure}")
        sys.exit(1)
