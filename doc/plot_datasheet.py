# ------------------------------------------------------------------------------
# plot_datasheet.py   datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

import math
import os
import sys
from collections import Counter
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import startup_post  # noqa: E402  the start-up bench's envelope window and en edge
from isstune import measure  # noqa: E402

USAGE = 'usage: python3 doc/plot_datasheet.py RUN_SPEC_DIR OUT_DIR "LABEL"'

# ---- what a run holds ----
BANDS = (0, 1)
CODES = range(16)
TRIM_CODES = range(8)
V_LO, V_HI = 0.3, 1.5                                        # V, tuning range
VTUNES = tuple(round(0.3 + 0.1 * k, 1) for k in range(13))   # V, the model table's grid
MODEL_COLUMNS = ("band", "code", "vtune_v", "f_hz")
TUNE_COLUMNS = ("band", "code", "trim", "vtune_v", "f_mhz")
NOISE_COLUMNS = ("band", "f0_hz", "amplitude_v", "q", "rp_ohm", "core_noise_a2_per_hz", "pn_1mhz_dbc")
CORNER_KELVIN = {"tt": 300.15, "ss_cold": 233.15, "ss_hot": 358.15, "ff_cold": 233.15, "ff_hot": 358.15}
STARTUP_CORNER = "ss_cold"
STEP_CORNER = "tt"
STEP_CASES = (("band_up", "band 0 to 1", "tab:red"), ("band_down", "band 1 to 0", "tab:blue"))
STEP_COLUMNS = ("case", "quantity", "t_ns", "value")
STEP_T_NS = 100.0                                            # the band step in the bench's deck
STARTUP_RUNS = (("lb", "low band, vtune 0.9 V"),
                ("lbl", "low band, vtune 1.5 V"),
                ("hbl", "high band, vtune 1.5 V"))

# ---- limits drawn ----
F_EDGES = (1.1e9, 1.9e9)     # Hz, coverage edges
PN_LIMIT = -108.0            # dBc/Hz at 1 MHz, both bands

# ---- phase noise ----
K_BOLTZMANN = 1.380649e-23   # J/K
PN_OFFSET = 1e6              # Hz, offset of pn_1mhz_dbc
PN_TOLERANCE = 0.05          # dB, file against formula
OFFSETS = np.logspace(5, 7, 81)   # Hz

# ---- look ----
SIZE, DPI = (6.0, 3.8), 100
BAND_NAMES = {0: "low band (L1)", 1: "high band (L1 || L2)"}
BAND_COLOURS = {0: "tab:blue", 1: "tab:red"}
BAND_MAPS = {0: "Blues", 1: "Reds"}
MODEL_SOURCE = "model bench (model)"
TRANSISTOR_SOURCE = "transistors on the extracted layout"


class DataError(ValueError):
    """An input file that is missing, incomplete or garbled."""


# ---- readers ----


def read_csv(path, columns):
    """[(line number, {column: float})] of a CSV file for the named columns. Other columns
    may be present and are not read; every line must have the header's field count."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    if not lines or not lines[0].strip():
        raise DataError(f"{path}: empty, no header line")
    header = [name.strip() for name in lines[0].split(",")]
    if len(set(header)) != len(header):
        raise DataError(f"{path}: a column name appears twice in the header")
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in the header {lines[0]!r}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != len(header):
            raise DataError(f"{path}:{lineno}: {len(fields)} fields, the header has {len(header)}")
        row = {}
        for name in columns:
            text = fields[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}:{lineno}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{lineno}: {name} is not finite: {text!r}")
            row[name] = value
        rows.append((lineno, row))
    if not rows:
        raise DataError(f"{path}: no data rows")
    return rows


def integer(path, lineno, row, name, allowed):
    """row[name] as an int from allowed."""
    value = row[name]
    if value != int(value) or int(value) not in allowed:
        raise DataError(f"{path}:{lineno}: {name} {value:g} is not one of {min(allowed)}..{max(allowed)}")
    return int(value)


def frequency(path, lineno, value):
    if value <= 0.0:
        raise DataError(f"{path}:{lineno}: frequency {value:g} is not positive")
    return value


def read_model_table(path):
    """{(band, code): {vtune: f in Hz}} with every band, code and vtune step present once."""
    table = {}
    for lineno, row in read_csv(path, MODEL_COLUMNS):
        key = (integer(path, lineno, row, "band", BANDS), integer(path, lineno, row, "code", CODES))
        vtune = round(row["vtune_v"], 3)
        if vtune not in VTUNES:
            raise DataError(f"{path}:{lineno}: vtune {row['vtune_v']:g} V is off the 0.3..1.5 V grid")
        f = table.setdefault(key, {})
        if vtune in f:
            raise DataError(f"{path}:{lineno}: band {key[0]} code {key[1]} vtune {vtune:g} V given twice")
        f[vtune] = frequency(path, lineno, row["f_hz"])
    for band in BANDS:
        for code in CODES:
            absent = [v for v in VTUNES if v not in table.get((band, code), {})]
            if absent:
                raise DataError(f"{path}: no row for band {band} code {code} at vtune "
                                f"{', '.join(f'{v:g}' for v in absent)} V")
    return table


def read_tune_points(path):
    """(trim code, {(band, code): {vtune: f in Hz}}) of the points after trim, which are
    the points at the most common trim code."""
    rows = read_csv(path, TUNE_COLUMNS)
    trims = Counter(integer(path, lineno, row, "trim", TRIM_CODES) for lineno, row in rows)
    ranked = trims.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise DataError(f"{path}: trim codes {ranked[0][0]} and {ranked[1][0]} are equally common, "
                        "so which points are after trim is unclear")
    after = ranked[0][0]
    points = {}
    for lineno, row in rows:
        if int(row["trim"]) != after:
            continue
        key = (integer(path, lineno, row, "band", BANDS), integer(path, lineno, row, "code", CODES))
        vtune = round(row["vtune_v"], 3)
        f = points.setdefault(key, {})
        if vtune in f:
            raise DataError(f"{path}:{lineno}: band {key[0]} code {key[1]} vtune {vtune:g} V given twice")
        f[vtune] = frequency(path, lineno, row["f_mhz"] * 1e6)
    for band in BANDS:
        if not any(b == band for b, _ in points):
            raise DataError(f"{path}: no point of band {band} at trim code {after}")
    return after, points


def kvcos(freqs, source):
    """{band: {code: Kvco in Hz/V}} from each setting's frequencies at V_LO and V_HI."""
    found = {}
    for (band, code), f in sorted(freqs.items()):
        if V_LO not in f or V_HI not in f:
            raise DataError(f"{source}: band {band} code {code} lacks a point at {V_LO:g} or {V_HI:g} V")
        kvco = measure.kvco(f[V_LO], f[V_HI], V_LO, V_HI)
        if kvco >= 0.0:
            raise DataError(f"{source}: band {band} code {code}: Kvco {kvco / 1e6:+.1f} MHz/V, "
                            "the frequency does not fall as vtune rises")
        found.setdefault(band, {})[code] = kvco
    return found


def phase_noise(row, kelvin, offsets):
    """L(df) in dBc/Hz: S_i Rp^2 (f0 / (2 Q df))^2 / A^2, S_i = core noise + 4 k T / Rp."""
    rp = row["rp_ohm"]
    s_i = row["core_noise_a2_per_hz"] + 4 * K_BOLTZMANN * kelvin / rp
    return 10 * np.log10(s_i * rp ** 2 * (row["f0_hz"] / (2 * row["q"] * offsets)) ** 2
                         / row["amplitude_v"] ** 2)


def read_noise(path, kelvin):
    """{band: row} of a model_noise.csv whose L(1 MHz) the formula reproduces."""
    found = {}
    for lineno, row in read_csv(path, NOISE_COLUMNS):
        band = integer(path, lineno, row, "band", BANDS)
        if band in found:
            raise DataError(f"{path}:{lineno}: band {band} given twice")
        for name in NOISE_COLUMNS[1:-1]:
            if row[name] <= 0.0:
                raise DataError(f"{path}:{lineno}: {name} {row[name]:g} is not positive")
        at_offset = float(phase_noise(row, kelvin, PN_OFFSET))
        if abs(at_offset - row["pn_1mhz_dbc"]) > PN_TOLERANCE:
            raise DataError(f"{path}:{lineno}: band {band}: the file gives L(1 MHz) = "
                            f"{row['pn_1mhz_dbc']:.2f} dBc/Hz, the formula {at_offset:.2f} dBc/Hz "
                            f"at {kelvin:g} K: the file and the formula disagree")
        found[band] = row
    absent = [band for band in BANDS if band not in found]
    if absent:
        raise DataError(f"{path}: no row for band {', '.join(map(str, absent))}")
    return found


def read_noise_corners(spec_dir):
    """{corner: {band: row}} of every known corner folder under model/; tt must be there."""
    model = Path(spec_dir) / "model"
    if not (model / "tt").is_dir():
        raise DataError(f"{model / 'tt'}: no such folder")
    for folder in sorted(model.iterdir()):
        if folder.is_dir() and folder.name not in CORNER_KELVIN:
            print(f"plot_datasheet: {folder} is not a known corner, not drawn", file=sys.stderr)
    return {corner: read_noise(model / corner / "model_noise.csv", kelvin)
            for corner, kelvin in CORNER_KELVIN.items() if (model / corner).is_dir()}


def read_startup(path):
    """(peak times after the en edge, peaks, final amplitude, t90 after the en edge) of the
    envelope of v(tp) - v(tn), as the start-up bench measures it."""
    data = measure.read_wrdata(path, ["tp", "tn", "top"])
    t, vd = data["t"], data["tp"] - data["tn"]
    if not measure.started(t, vd, startup_post.FINAL_WINDOW, startup_post.START_FLOOR):
        raise DataError(f"{path}: no oscillation by the end of the run")
    times, peaks = measure.envelope(t, vd)
    final = float(peaks[times >= times[-1] - startup_post.FINAL_WINDOW].mean())
    t90 = measure.t90(times, peaks, startup_post.FINAL_WINDOW)
    return times - startup_post.T_EN, peaks, final, t90 - startup_post.T_EN


def read_band_steps(path):
    """{case: {"f_mhz": (t_ns, values), "peak_v": (t_ns, values)}} of the band-switching
    bench's per-cycle record, for the cases in STEP_CASES."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    if not lines or [c.strip() for c in lines[0].split(",")] != list(STEP_COLUMNS):
        raise DataError(f"{path}: expected the header {','.join(STEP_COLUMNS)}")
    found = {}
    for lineno, line in enumerate(lines[1:], start=2):
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != len(STEP_COLUMNS):
            raise DataError(f"{path}:{lineno}: {len(fields)} fields, the header has {len(STEP_COLUMNS)}")
        case, quantity, t_text, value_text = fields
        if quantity not in ("f_mhz", "peak_v"):
            raise DataError(f"{path}:{lineno}: unknown quantity {quantity!r}")
        try:
            t, value = float(t_text), float(value_text)
        except ValueError:
            raise DataError(f"{path}:{lineno}: a time or value is not a number") from None
        if not (math.isfinite(t) and math.isfinite(value)):
            raise DataError(f"{path}:{lineno}: a time or value is not finite")
        found.setdefault(case, {"f_mhz": ([], []), "peak_v": ([], [])})[quantity][0].append(t)
        found[case][quantity][1].append(value)
    missing = [case for case, _, _ in STEP_CASES
               if case not in found or not all(found[case][q][0] for q in ("f_mhz", "peak_v"))]
    if missing:
        raise DataError(f"{path}: no record of {', '.join(missing)}")
    return {case: {q: tuple(np.array(x) for x in pair) for q, pair in found[case].items()}
            for case, _, _ in STEP_CASES}


# ---- figures ----


def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(fig, ax, source, label):
    """Sources and run label in small type under the axes."""
    ax.grid(alpha=0.3)
    text = f"{source}\n{label}"
    fig.text(0.01, 0.01, text, fontsize=6.5, color="0.3", va="bottom", ha="left")
    fig.tight_layout(rect=(0, 0.03 * (text.count("\n") + 1), 1, 1))


def plot_f_vtune(table, trim, points, label):
    fig, ax = new_figure()
    for band in BANDS:
        shades = plt.get_cmap(BAND_MAPS[band])
        for code in CODES:
            f = table[(band, code)]
            ax.plot(VTUNES, [f[v] / 1e9 for v in VTUNES], lw=0.9,
                    color=shades(0.3 + 0.7 * code / max(CODES)),
                    label=f"{BAND_NAMES[band]}, model" if code == 8 else None)
        sampled = sorted((v, f / 1e9) for (b, _), fv in points.items() if b == band for v, f in fv.items())
        ax.plot(*zip(*sampled), "o", ms=4.5, mfc="white", mec=BAND_COLOURS[band], mew=1.2,
                label=f"{BAND_NAMES[band]}, transistors, trim {trim}")
    # edge labels where no curve passes: 1.1 GHz at the left, 1.9 GHz at the right
    for edge, x, align in ((F_EDGES[0], VTUNES[0], "left"), (F_EDGES[1], VTUNES[-1], "right")):
        ax.axhline(edge / 1e9, color="0.3", lw=0.6, ls="--")
        ax.text(x, edge / 1e9 - 0.01, f" {edge / 1e9:g} GHz ", fontsize=7, color="0.3",
                ha=align, va="top")
    ax.set_ylim(0.95, 2.3)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Frequency against vtune, codes 0 (light) to 15 (dark), tt", fontsize=9)
    ax.legend(fontsize=7, loc="upper center", ncol=2, framealpha=0.9)
    finish(fig, ax, f"lines: {MODEL_SOURCE} at tt, every code; markers: tune bench at tt, "
                    f"{TRANSISTOR_SOURCE}", label)
    return fig


def plot_kvco(model_kvco, tune_kvco, trim, label):
    fig, ax = new_figure()
    for band in BANDS:
        colour = BAND_COLOURS[band]
        codes = sorted(model_kvco[band])
        values = [abs(model_kvco[band][c]) / 1e6 for c in codes]
        ax.plot(codes, values, "-", marker=".", ms=4, lw=1.0, color=colour,
                label=f"{BAND_NAMES[band]}, model: spread {measure.spread(model_kvco[band].values()):.2f}")
        codes = sorted(tune_kvco[band])
        values = [abs(tune_kvco[band][c]) / 1e6 for c in codes]
        ax.plot(codes, values, "o", ms=6, mfc="white", mec=colour, mew=1.3,
                label=f"{BAND_NAMES[band]}, transistors: spread "
                      f"{measure.spread(tune_kvco[band].values()):.2f}")
    ax.set_xlabel("capacitance code")
    ax.set_ylabel("|Kvco| (MHz/V)")
    ax.set_xticks(list(CODES))
    ax.set_ylim(bottom=0)
    ax.set_title(f"|Kvco| = |f({V_HI:g} V) - f({V_LO:g} V)| / {V_HI - V_LO:g} V against code, tt",
                 fontsize=9)
    ax.legend(fontsize=7, loc="upper right", title="spread = largest / smallest |Kvco|",
              title_fontsize=7, framealpha=0.9)
    finish(fig, ax, f"lines: {MODEL_SOURCE} at tt, every code; markers: tune bench at tt, trim code "
                    f"{trim}, {TRANSISTOR_SOURCE}", label)
    return fig


def plot_startup(runs, label):
    fig, ax = new_figure()
    looks = (("tab:blue", "-"), ("tab:cyan", (0, (4, 3))), ("tab:red", "-"))
    for (tag, name), (colour, style) in zip(STARTUP_RUNS, looks):
        times, peaks, final, t90 = runs[tag]
        ax.plot(times * 1e9, peaks, lw=1.2, ls=style, color=colour,
                label=f"{name}: t90 {t90 * 1e9:.1f} ns")
        ax.axhline(0.9 * final, color=colour, lw=0.6, ls=":")
        ax.plot(t90 * 1e9, 0.9 * final, "o", ms=4, color=colour)
    ax.set_xlabel("time after the en edge (ns)")
    ax.set_ylabel("differential peak (V)")
    ax.set_xlim(left=0)
    ax.set_ylim(bottom=0)
    ax.set_title(f"Start-up envelope of v(tp) - v(tn), code 15, {STARTUP_CORNER}", fontsize=9)
    ax.legend(fontsize=7, loc="lower right", framealpha=0.9,
              title="dotted: 90% of the final value", title_fontsize=7)
    finish(fig, ax, f"start-up bench at {STARTUP_CORNER}, {TRANSISTOR_SOURCE}", label)
    return fig


def plot_band_steps(steps, label):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for case, name, colour in STEP_CASES:
        t, f = steps[case]["f_mhz"]
        top.plot(t - STEP_T_NS, f, lw=0.9, color=colour, label=name)
        t, peak = steps[case]["peak_v"]
        bottom.plot(t - STEP_T_NS, peak, lw=0.9, color=colour, label=name)
    top.set_ylabel("cycle frequency (MHz)")
    bottom.set_ylabel("cycle peak (V)")
    bottom.set_xlabel("time after the band step (ns)")
    bottom.set_ylim(bottom=0)
    top.set_title(f"Band steps at {STEP_CORNER}: high band code 0 and low band code 0, vtune at V_cal, 1.10 V",
                  fontsize=9)
    top.legend(fontsize=7, loc="center right", framealpha=0.9)
    top.grid(alpha=0.3)
    finish(fig, bottom, f"bandswitch bench at {STEP_CORNER}, {TRANSISTOR_SOURCE}; "
                        "per cycle of v(tp) - v(tn)", label)
    return fig


def plot_phase_noise(corners, label):
    fig, ax = new_figure()
    colours = dict(zip(CORNER_KELVIN, ("black", "tab:blue", "tab:orange", "tab:cyan", "tab:red")))
    styles = dict(zip(BANDS, ("-", "--")))
    corner_handles, key_handles = [], []
    for corner, bands in corners.items():
        for band in BANDS:
            ax.semilogx(OFFSETS, phase_noise(bands[band], CORNER_KELVIN[corner], OFFSETS),
                        styles[band], lw=1.0, color=colours[corner])
        tops = " and ".join(f"{bands[band]['f0_hz'] / 1e9:.3f}" for band in BANDS)
        corner_handles.append(Line2D([], [], color=colours[corner], label=f"{corner}, tops at {tops} GHz"))
    for band in BANDS:
        key_handles.append(Line2D([], [], color="0.4", ls=styles[band], label=f"{BAND_NAMES[band]} top"))
    ax.plot([PN_OFFSET / 1.6, PN_OFFSET * 1.6], [PN_LIMIT, PN_LIMIT], color="tab:red", lw=2.0)
    key_handles += ax.plot(PN_OFFSET, PN_LIMIT, "v", ms=6, color="tab:red",
                           label=f"limit {PN_LIMIT:g} dBc/Hz at {PN_OFFSET / 1e6:g} MHz")
    ax.set_xlim(OFFSETS[0], OFFSETS[-1])
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title("Phase noise at the top of each band:\nestimate from core .noise and tank Q (model)",
                 fontsize=9)
    ax.add_artist(ax.legend(handles=corner_handles, fontsize=7, loc="lower left", framealpha=0.9))
    ax.legend(handles=key_handles, fontsize=7, loc="upper right", framealpha=0.9)
    finish(fig, ax, f"{MODEL_SOURCE}, model_noise.csv of {', '.join(corners)}\n"
                    "L(df) = S_i Rp^2 (f0 / (2 Q df))^2 / A^2, S_i = core noise + 4kT / Rp", label)
    return fig


# ---- main ----


def main(argv):
    if len(argv) != 4:
        sys.exit(USAGE)
    spec, out, label = Path(argv[1]), Path(argv[2]), argv[3]
    if not spec.is_dir():
        sys.exit(f"plot_datasheet: {spec}: no such run folder")
    try:
        table = read_model_table(spec / "model" / "tt" / "model_table_full.csv")
        trim, points = read_tune_points(spec / "tune" / "tt" / "tune_points.csv")
        model_kvco = kvcos(table, "model table")
        tune_kvco = kvcos(points, "tune points")
        startup = {tag: read_startup(spec / "startup" / STARTUP_CORNER / f"startup_{tag}.txt")
                   for tag, _ in STARTUP_RUNS}
        noise = read_noise_corners(spec)
        steps = read_band_steps(spec / "bandswitch" / STEP_CORNER / "bandswitch_cycles.csv")
        # every figure drawn before any file is written
        figures = {
            "f_vtune.png": plot_f_vtune(table, trim, points, label),
            "kvco_code.png": plot_kvco(model_kvco, tune_kvco, trim, label),
            f"startup_{STARTUP_CORNER}.png": plot_startup(startup, label),
            "phase_noise.png": plot_phase_noise(noise, label),
            f"band_step_{STEP_CORNER}.png": plot_band_steps(steps, label),
        }
    except (DataError, measure.MeasureError) as failure:
        sys.exit(f"plot_datasheet: {failure}")
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        partial = out / f".{name}.part"
        fig.savefig(partial, format="png")
        os.replace(partial, out / name)
        plt.close(fig)
        print(out / name)


if __name__ == "__main__":
    main(sys.argv)
