# ------------------------------------------------------------------------------
# model.py   the model bench: coverage, trim, noise, band select
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import vcosim  # noqa: E402
from isstune import logicsim, measure, spice, trim  # noqa: E402
from isstune import model as tank  # noqa: E402
from isstune.blocks import BlockError  # noqa: E402

T_TRIM, VDD_TRIM = 27.0, 1.8   # the production trim's conditions
BAND_NAMES = {0: "low", 1: "high"}
UNITS = {"A": ("na", 1e9, "mhz_per_ma", 1e-9), "V": ("nv", 1e9, "mhz_per_v", 1e-6)}


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def least_overlap(ranges):
    """Least overlap of adjacent codes in either band and of the two bands (low band code 0
    against high band code 15), Hz."""
    codes = [measure.least_overlap(ranges[band])[0] for band in tank.BANDS]
    return min(codes + [measure.overlap(ranges[0][0], ranges[1][15])])


def signed(value):
    """A complex sensitivity as one number: its magnitude with the sign of its real part."""
    return math.copysign(abs(value), complex(value).real)


def noise_paths(corner, code, folder):
    """Every path's phase noise at both points of each band: figures, log lines and
    model_noise_paths.csv. Returns the figures."""
    figures = {}
    rows = ["band,point,vtune_v,f0_hz,amplitude_v,kvco_hz_per_v,source,density,density_unit,"
            "sensitivity_re,sensitivity_im,sensitivity_unit,count,s_f_hz2_per_hz,pn_1mhz_dbc"]
    for band, (worst, points) in corner.total_phase_noise(code).items():
        name = BAND_NAMES[band]
        figures[f"pn_{name}_total_dbc"] = worst
        for point in points:
            op, prefix = point.op, f"pn_{name}_{point.label}"
            head = f"{band},{point.label},{op.vtune:g},{op.f:.1f},{op.amplitude:.4f},{point.kvco:.6g}"
            log(f"band {band} {point.label}: code 0, vtune {op.vtune:g} V, {op.f / 1e6:.1f} MHz, "
                f"Kvco {point.kvco / 1e6:.1f} MHz/V, I_tail {point.i_tail * 1e3:.3f} mA, "
                f"df/dI_tail {point.df_di / 1e9:.2f} MHz/mA, dVcm/dI_tail {point.dcm_di:.1f} V/A, "
                f"common mode to gates {point.cm_to_gate.real:.3f}{point.cm_to_gate.imag:+.3f}j; "
                f"L(1 MHz) {point.total_dbc:.1f} dBc/Hz (estimate)")
            figures[f"{prefix}_vtune_v"] = op.vtune
            figures[f"{prefix}_kvco_mhz_per_v"] = point.kvco / 1e6
            figures[f"{prefix}_total_dbc"] = point.total_dbc
            figures[f"{prefix}_itail_ma"] = point.i_tail * 1e3
            figures[f"{prefix}_tail_direct_mhz_per_ma"] = point.df_di / 1e9
            figures[f"{prefix}_cm_mv_per_ma"] = point.dcm_di
            figures[f"{prefix}_cm_to_gate"] = point.cm_to_gate.real
            for term in point.terms:
                density_name, density_scale, sensitivity_name, sensitivity_scale = UNITS[term.unit]
                figures[f"{prefix}_{term.source}_{density_name}"] = term.density * density_scale
                figures[f"{prefix}_{term.source}_{sensitivity_name}"] = signed(term.sensitivity) * sensitivity_scale
                if math.isfinite(term.dbc):
                    figures[f"{prefix}_{term.source}_dbc"] = term.dbc
                log(f"  {term.source:9s} {term.density * density_scale:9.3f} {density_name}/rtHz"
                    f" x {signed(term.sensitivity) * sensitivity_scale:9.2f} {sensitivity_name}"
                    f"{' x ' + str(term.count) if term.count > 1 else ''}: {term.dbc:.1f} dBc/Hz")
                rows.append(f"{head},{term.source},{term.density:.5e},{term.unit}/rtHz,"
                            f"{complex(term.sensitivity).real:.5e},{complex(term.sensitivity).imag:.5e},"
                            f"Hz/{term.unit},{term.count},{term.s_f:.5e},{term.dbc:.2f}")
            rows.append(f"{head},total,,,,,,,{sum(t.s_f for t in point.terms):.5e},{point.total_dbc:.2f}")
    with open(folder / "model_noise_paths.csv", "w") as out:
        out.write("\n".join(rows) + "\n")
    return figures


def main():
    env = vcosim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # ---- models at the trim's conditions and at the corner ----
    corner = tank.build(header, netlist, folder / "corner", vdd, None, corner_temp=temp, paths=True)
    if (temp, vdd) == (T_TRIM, VDD_TRIM):
        at_trim = corner
    else:
        at_trim = tank.build(header, netlist, folder / "trim", VDD_TRIM, T_TRIM, vtunes=(tank.V_LO, tank.V_HI))

    # ---- production trim on the model ----
    nominal = trim.CODE_NOMINAL
    f_lo, f_hi = at_trim.edges(nominal)
    chosen = trim.trim(f_lo, f_hi, nominal, trim.ModelEdges(*at_trim.model_edges()))
    code = chosen.code
    log(f"model readings at {T_TRIM:g} C, {VDD_TRIM} V: {f_lo / 1e6:.2f} and {f_hi / 1e6:.2f} MHz; trim code {code}")

    # ---- coverage at the corner, before and after trim ----
    pre_lo, pre_hi = corner.edges(nominal)
    ranges = corner.ranges(code)
    f_min = min(lo for band in ranges.values() for lo, _ in band.values())
    f_max = max(hi for band in ranges.values() for _, hi in band.values())
    kvcos = [(lo - hi) / (tank.V_HI - tank.V_LO) for band in ranges.values() for lo, hi in band.values()]

    # ---- varactor C-V at the corner's swing (low band, code 7, mid tuning) ----
    swing = corner.solve(0, 7, code, tank.V_MID).amplitude
    cv = [corner.y_varactor(v, swing, 1.5e9).imag for v in corner.b.vtunes]
    cv_reversals = measure.monotonic_reversals(cv, decreasing=False)

    # ---- phase noise estimate at the top of each band ----
    pn = {band: corner.phase_noise(band, code, corner.b.noise[band]) for band in tank.BANDS}
    with open(folder / "model_noise.csv", "w") as out:
        out.write("band,f0_hz,amplitude_v,q,rp_ohm,core_noise_a2_per_hz,pn_1mhz_dbc\n")
        for band, (value, top) in pn.items():
            out.write(f"{band},{top.f:.1f},{top.amplitude:.4f},{top.q:.3f},{1 / top.g_loss:.2f},"
                      f"{corner.b.noise[band]:.4e},{value:.2f}\n")
            log(f"band {band} top: {top.f / 1e6:.1f} MHz, A {top.amplitude:.3f} V, Q {top.q:.2f}, "
                f"Rp {1 / top.g_loss:.1f} Ohm, L(1 MHz) {value:.1f} dBc/Hz (estimate)")

    # ---- phase noise of every path (estimate) ----
    paths = noise_paths(corner, code, folder)

    # ---- band select against this corner's table ----
    table_path = folder / "model_table.csv"
    tank.write_table(corner.table(code), table_path)
    full = corner.table(code, tuple(corner.b.vtunes))
    tank.write_table(full, folder / "model_table_full.csv")

    # ---- vtune of equal reach up and down, median over the 32 settings ----
    sweeps = {}
    for band, c, v, f in full:
        sweeps.setdefault((band, c), []).append((v, f))
    try:
        equal = [measure.equal_reach_vtune(*zip(*sorted(points))) for points in sweeps.values()]
    except measure.MeasureError as undefined:
        # Where a setting's frequency does not fall with vtune its reach has no meaning; the
        # C-V row (cv_reversals) and the band select already fail on it, so the figure is left
        # out and said so, and the bench goes on to print the rows.
        log(f"equal-reach vtune not computed: {undefined}")
        equal = []
    try:
        table = logicsim.read_table(table_path)
    except logicsim.LogicSimError as rejected:
        # A table whose frequency does not fall with vtune leaves the search nothing to
        # hold a target in: the bench is not run and counts as one failure.
        log(f"band select not run on this corner's table: {rejected}")
        bandsel_failures, bandsel_targets = 1, 0
    else:
        logic = logicsim.run_bench(table, folder / "logic")
        for miss in logic.misses:
            log(f"band select miss: {miss}")
        bandsel_failures, bandsel_targets = logic.failures, logic.targets

    figures = {
        "f_min_mhz": f_min / 1e6,
        "f_max_mhz": f_max / 1e6,
        "overlap_mhz": least_overlap(ranges) / 1e6,
        "kvco_spread": measure.spread(kvcos),
        "pn_low_dbc": pn[0][0],
        "pn_high_dbc": pn[1][0],
        "pn_low_total_dbc": paths.pop("pn_low_total_dbc"),
        "pn_high_total_dbc": paths.pop("pn_high_total_dbc"),
        "trim_code": code,
        "f_min_pretrim_mhz": pre_lo / 1e6,
        "f_max_pretrim_mhz": pre_hi / 1e6,
        "margin_lo_before_pct": 100 * (trim.F_COVER_LO - pre_lo) / trim.F_COVER_LO,
        "margin_hi_before_pct": 100 * (pre_hi - trim.F_COVER_HI) / trim.F_COVER_HI,
        "margin_lo_after_pct": 100 * (trim.F_COVER_LO - f_min) / trim.F_COVER_LO,
        "margin_hi_after_pct": 100 * (f_max - trim.F_COVER_HI) / trim.F_COVER_HI,
        "cv_reversals": cv_reversals,
        "bandsel_failures": bandsel_failures,
        "bandsel_targets": bandsel_targets,
        **paths,
    }
    if equal:
        figures.update({"v_equal_reach_v": float(np.median(equal)),
                        "v_equal_reach_min_v": min(equal), "v_equal_reach_max_v": max(equal)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, BlockError, tank.ModelError, ValueError, RuntimeError) as failure:
        log(f"model bench failed: {failure}")
        sys.exit(1)
