# ------------------------------------------------------------------------------
# bandswitch.py   en, band and MSB steps, five transients at once
# ------------------------------------------------------------------------------

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import vcosim  # noqa: E402
from isstune import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bandswitch.sp"
CASE = "*CASE"
TRAN = "*TRAN"

T_AFTER = 1e-6         # s, each run ends this long after its step
T_STEP_MAX = 10e-12    # s
TOLERANCE = 1e6        # Hz, well inside the band select's 3.25 MHz count resolution
FINAL_WINDOW = 100e-9  # s, end of the run over which the final frequency and amplitude are taken
START_FLOOR = 0.02     # V, differential peak below which nothing oscillates
AMP_WINDOW_CYCLES = 1.5  # periods of the final frequency a window of the amplitude record

# ---- cases: step time, then (before, after) of en, band, b3; cm and kick of the .ic ----
CASES = {
    "en":        (1e-9,   (0, 1), (0, 0), (0, 0), 0.0, 0.0005),
    "band_up":   (100e-9, (1, 1), (0, 1), (0, 0), 0.6, 0.0175),
    "band_down": (100e-9, (1, 1), (1, 0), (0, 0), 0.6, 0.0175),
    "msb_up":    (100e-9, (1, 1), (1, 1), (0, 1), 0.6, 0.0175),
    "msb_down":  (100e-9, (1, 1), (1, 1), (1, 0), 0.6, 0.0175),
}


def case_deck(text, case):
    """The deck of one case: its .param line and its transient."""
    t_step, en, band, msb, cm, kick = CASES[case]
    params = (f".param tstep={t_step:g} en0={en[0]} en1={en[1]} band0={band[0]} band1={band[1]} "
              f"msb0={msb[0]} msb1={msb[1]} cm={cm:g} kick={kick:g}")
    tran = f"tran {T_STEP_MAX:g} {t_step + T_AFTER:g} 0 {T_STEP_MAX:g}"
    return text.replace(CASE, params).replace(TRAN, tran)


def deck_text(header, netlist, vdd):
    text = DECK.read_text()
    if text.count(CASE) != 1 or text.count(TRAN) != 1:
        raise vcosim.SimError(f"{DECK.name}: expected one case and one transient placeholder")
    title, body = text.split("\n", 1)
    head = [title, f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd}"]
    return "\n".join(head) + "\n" + body.replace("$ROOT", str(ROOT))


def step_figures(folder, case):
    """(settling time, least amplitude over the settled one, final frequency, final amplitude)
    of one case, and its per-cycle record."""
    t_step = CASES[case][0]
    data = measure.read_wrdata(folder / "bandswitch.txt", ["tp", "tn"])
    t, vd = data["t"], data["tp"] - data["tn"]
    if not measure.started(t, vd, FINAL_WINDOW, START_FLOOR):
        raise ValueError(f"{case}: no oscillation at the end of the run")
    tc, fc = measure.cycle_frequencies(t, vd)
    settle, f_final = measure.settling_time(tc, fc, t_step, TOLERANCE, FINAL_WINDOW)
    ratio, a_final = measure.amplitude_ratio_min(t, vd, t_step, FINAL_WINDOW, AMP_WINDOW_CYCLES / f_final)
    return (settle, ratio, f_final, a_final), (tc, fc, *measure.envelope(t, vd))


def main():
    env = vcosim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    text = deck_text(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))

    # ---- one folder and one ngspice thread a case ----
    for case in CASES:
        (folder / case).mkdir(exist_ok=True)
        (folder / case / "run.sp").write_text(case_deck(text, case))
    with ThreadPoolExecutor(len(CASES)) as pool:
        runs = {case: pool.submit(vcosim.ngspice, folder / case / "run.sp", folder / case / "run.log") for case in CASES}
        for run in runs.values():
            run.result()

    # ---- figures ----
    # ---- figures, and every cycle's frequency and peak for the datasheet's plot ----
    found = {}
    with open(folder / "bandswitch_cycles.csv", "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["case", "quantity", "t_ns", "value"])
        for case in CASES:
            found[case], (tc, fc, te, peaks) = step_figures(folder / case, case)
            w.writerows([case, "f_mhz", f"{x * 1e9:.4f}", f"{f / 1e6:.4f}"] for x, f in zip(tc, fc))
            w.writerows([case, "peak_v", f"{x * 1e9:.4f}", f"{a:.5f}"] for x, a in zip(te, peaks))
    steps = [c for c in CASES if c != "en"]
    print(f"settle_ns = {max(v[0] for v in found.values()) * 1e9:.6g}")
    print(f"amp_ratio_min = {min(found[c][1] for c in steps):.6g}")
    for case, (settle, ratio, f, a) in found.items():
        print(f"settle_{case}_ns = {settle * 1e9:.6g}")
        if case != "en":
            print(f"amp_ratio_{case} = {ratio:.6g}")
        print(f"f_{case}_mhz = {f / 1e6:.6g}")
        print(f"amp_{case}_v = {a:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcosim.SimError, ValueError) as failure:
        print(f"bandswitch bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
