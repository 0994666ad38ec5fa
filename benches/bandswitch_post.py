# ------------------------------------------------------------------------------
# bandswitch_post.py   settling after a band step and an MSB step
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isstune import measure  # noqa: E402

T_STEP = 100e-9        # s, the control step in the deck
TOLERANCE = 1e6        # Hz, well inside the band select's 3.25 MHz count resolution
FINAL_WINDOW = 100e-9  # s, end of the run over which the final frequency is taken


def settle(folder, tag):
    """(settling time after T_STEP, final frequency) of one transient, from the frequency of
    every cycle."""
    data = measure.read_wrdata(folder / f"bandswitch_{tag}.txt", ["tp", "tn"])
    tc, fc = measure.cycle_frequencies(data["t"], data["tp"] - data["tn"])
    return measure.settling_time(tc, fc, T_STEP, TOLERANCE, FINAL_WINDOW)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {tag: settle(folder, tag) for tag in ("band", "b3")}
    print(f"settle_ns = {max(t for t, _ in found.values()) * 1e9:.6g}")
    for tag, (t, f) in found.items():
        print(f"settle_{tag}_ns = {t * 1e9:.6g}")
        print(f"f_{tag}_mhz = {f / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        print(f"bandswitch measurement failed: {failure}", file=sys.stderr)
        sys.exit(1)
