# ------------------------------------------------------------------------------
# startup_post.py   start-up time, frequency and stress of the start-up bench
# ------------------------------------------------------------------------------
"""An oscillator that has not started by the end of the run gets the run's length after the
en edge as its t90: a lower bound that still fails the t90 limit."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isstune import measure  # noqa: E402

T_EN = 1e-9           # s, en edge in the deck
FINAL_WINDOW = 50e-9  # s, end of the run over which the final amplitude is taken
START_FLOOR = 0.02    # V, differential peak below which the oscillator has not started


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


TAGS = ("lb", "lbl", "hbl")   # low band 0.9 V, low band 1.5 V, high band 1.5 V


def stress(folder):
    """The largest device stress of the transients, which the deck echoed into run.log."""
    text = (folder / "run.log").read_text(errors="replace")
    found = {tag: float(v) for tag, v in re.findall(r"(?m)^stress_(\w+)_v = (\S+)\s*$", text)}
    if sorted(found) != sorted(TAGS):
        raise ValueError(f"run.log holds stress figures for {sorted(found)}, not {list(TAGS)}")
    return max(found.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {tag: band(folder, tag) for tag in TAGS}
    print(f"stress_max_v = {stress(folder):.6g}")
    print(f"t90_ns = {max(r[0] for r in runs.values()) * 1e9:.6g}")
    for tag, (t90, f, amp) in runs.items():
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
