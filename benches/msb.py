# ------------------------------------------------------------------------------
# msb.py   MSB overlap under mismatch, command bench
# ------------------------------------------------------------------------------
"""One fixed-seed mismatch sample a run; its mismatch comes in the header that signoff writes
for the seed, not from this script."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcosim  # noqa: E402
from vcosim import Point  # noqa: E402
from isstune import measure  # noqa: E402

TRIM = 4                       # the nominal trim code


def main():
    env = vcosim.environment()
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    # codes 7 and 8, both vtune ends, both bands
    points = [Point(band, code, TRIM, v) for band in (0, 1) for code in (7, 8) for v in (0.3, 1.5)]
    f = {r.point: r.f_hz for r in vcosim.run(points, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, "msb", vdd)}
    # MSB overlap of each band
    overlaps = [measure.overlap((f[Point(band, 7, TRIM, 1.5)], f[Point(band, 7, TRIM, 0.3)]),
                                (f[Point(band, 8, TRIM, 1.5)], f[Point(band, 8, TRIM, 0.3)])) for band in (0, 1)]
    print(f"overlap_mhz = {min(overlaps) / 1e6:.6g}")
    print(f"overlap_lb_mhz = {overlaps[0] / 1e6:.6g}")
    print(f"overlap_hb_mhz = {overlaps[1] / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (vcosim.SimError, ValueError) as failure:
        print(f"msb bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
