"""Post script of bench startup: 90% start-up time and settled frequency of both bands.

Reads startup_lb.txt and startup_hb.txt, which benches/startup.sp writes in the run's
folder, and prints t90_ns (the later band), t90_lb_ns, t90_hb_ns, f_lb_mhz, f_hb_mhz and
amp_lb_v, amp_hb_v (settled differential peak), and stress_max_v, the larger of the two
device-stress figures that the deck computed in ngspice and echoed into run.log. The envelope is the per-cycle peak of the
differential tank voltage; its final value is the mean over the last 50 ns; t90 is counted
from the en edge at 1 ns. A band whose oscillator has not started by the end of the run
prints a t90 of the run's length after the en edge: a lower bound, which misses the row.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isstune import measure  # noqa: E402

T_EN = 1e-9          # s, en edge in the deck
FINAL_WINDOW = 50e-9  # s, end of the run over which the final amplitude is taken
START_FLOOR = 0.02   # V, differential peak below which the oscillator has not started


def band(folder, tag):
    """(t90 after the en edge, settled frequency, settled amplitude) of one transient. An
    oscillator that has not started by the end of the run (differential peak under
    START_FLOOR over the last FINAL_WINDOW) has no t90 within the run: its t90 is given as
    the run's length after the en edge, a lower bound, and it has no frequency or amplitude."""
    data = measure.read_wrdata(folder / f"startup_{tag}.txt", ["tp", "tn", "top"])
    t, vd = data["t"], data["tp"] - data["tn"]
    if not measure.started(t, vd, FINAL_WINDOW, START_FLOOR):
        print(f"startup {tag}: no oscillation by the end of the run", file=sys.stderr)
        return float(t[-1]) - T_EN, None, None
    te, env = measure.envelope(t, vd)
    return (measure.t90(te, env, FINAL_WINDOW) - T_EN, measure.frequency(t, vd, 20),
            float(env[te >= te[-1] - FINAL_WINDOW].mean()))


def stress(folder):
    """The larger of the two transients' device stress, which the deck echoed into run.log."""
    text = (folder / "run.log").read_text(errors="replace")
    found = [float(v) for v in re.findall(r"(?m)^stress_(?:lb|hb)_v = (\S+)\s*$", text)]
    if len(found) != 2:
        raise ValueError(f"run.log holds {len(found)} stress figures, not 2")
    return max(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lb, hb = band(folder, "lb"), band(folder, "hb")
    print(f"stress_max_v = {stress(folder):.6g}")
    print(f"t90_ns = {max(lb[0], hb[0]) * 1e9:.6g}")
    for tag, (t90, f, amp) in (("lb", lb), ("hb", hb)):
        print(f"t90_{tag}_ns = {t90 * 1e9:.6g}")
        print(f"started_{tag} = {int(f is not None)}")
        if f is not None:
            print(f"f_{tag}_mhz = {f / 1e6:.6g}")
            print(f"amp_{tag}_v = {amp:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        print(f"startup measurement failed: {failure}", file=sys.stderr)
        sys.exit(1)
