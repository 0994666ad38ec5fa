# ------------------------------------------------------------------------------
# plot_tune.py   the tune bench's points for the datasheet
# ------------------------------------------------------------------------------
"""Reads the tune_points.csv of a signoff run folder; needs matplotlib (outside CI).

    python3 doc/plot_tune.py build/signoff/isstune/spec/tune/tt/tune_points.csv doc/tune_tt.png "run label"
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(src, dst, label):
    rows = list(csv.DictReader(open(src)))
    trims = {int(r["trim"]) for r in rows}
    after = max(trims, key=lambda k: sum(int(r["trim"]) == k for r in rows))
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for band, name, colour in ((0, "low band (L1)", "tab:blue"), (1, "high band (L1 || L2)", "tab:red")):
        for v, style in (("0.3", "-"), ("1.5", "--")):
            pts = sorted((int(r["code"]), float(r["f_mhz"])) for r in rows
                         if int(r["band"]) == band and r["vtune_v"] == v and int(r["trim"]) == after)
            ax.plot(*zip(*pts), style, marker="o", ms=3, color=colour, label=f"{name}, vtune {v} V")
    for f in (1100, 1900):
        ax.axhline(f, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("capacitance code b3..b0")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Tune bench, drawn blocks extracted, trim code {after}\n{label}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
