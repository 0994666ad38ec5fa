# ------------------------------------------------------------------------------
# blocks.py   block simulations that the model is built from
# ------------------------------------------------------------------------------
"""Each block that hangs on the tank is simulated alone, driven at tp and tn by a sine of the
tank's amplitude, and reduced to its differential admittance at the fundamental, Y = G + jB
(a describing function). The tank's passive part (L1, the L2 halves with the band switch, and
the assembly's wiring) is an .ac sweep; the core's noise is a .noise at its operating point."""

from __future__ import annotations

import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from isstune import measure, spice

ROOT = Path(__file__).resolve().parent.parent
ASSEMBLY = ROOT / "spice" / "isstune.spice"
INDUCTORS = ROOT / "spice" / "inductors.spice"

# ---- drive ----
AMPLITUDES = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)   # V, differential peak; settled swings 0.7 to 1.3 V,
                                                # and below 0.6 V at the edges of a trim sweep
VTUNES = tuple(round(0.3 + 0.1 * k, 1) for k in range(13))  # V, 0.3 to 1.5 V
F_DRIVE = 1.5e9         # Hz; the varactor's C moves under 0.2% from 1.1 to 1.9 GHz
# The core's large-signal susceptance is not a capacitor's: at 1.3 V its C reads 0.58 pF at
# 1.1 GHz and 0.50 pF at 1.9 GHz, so the active blocks are driven at two frequencies a band
# and B is taken linear in f between them.
F_ACTIVE = {0: (1.05e9, 1.45e9), 1: (1.4e9, 1.95e9)}   # Hz
F_ARRAY = (1.0e9, 1.5e9, 2.0e9)   # Hz, the array's .ac points; its loss grows as f^2
T_STOP = 40e-9          # s, as long as a tune point, so slow bias nodes drift as far: the varactor's
                        # C at 1.5 V moves 0.06 pF between 16 and 40 ns
T_STEP_MAX = 5e-12      # s
CYCLES = 20             # whole cycles before T_STOP in the Fourier window
F_SWEEP = (0.8e9, 7.2e9, 1281)  # Hz, the tank's .ac sweep to the third harmonic: start, stop, points

# Bits of the capacitor array, least significant first.
BITS = ("b0", "b1", "b2", "b3", "t0", "t1", "t2")
BAND_NODE = {0: "lo", 1: "hi"}   # band pin of a copy: a digital source at 0 or vdd

# Instances of the assembly that are characterised on their own; the rest is the tank.
BLOCK_INSTANCES = ("xcore", "xtail", "xvar", "xcap", "xbuf")


class BlockError(RuntimeError):
    """A block simulation that failed or gave no usable result."""


@dataclasses.dataclass
class Blocks:
    """Every block's result at one corner (process, supply and temperature)."""

    vdd: float
    temp: float | None
    amplitudes: np.ndarray            # V
    active: dict                      # band -> complex Y [drive frequency, amplitude] (core, tail, buffer)
    active_h3: dict                   # band -> third-harmonic current [drive frequency, amplitude], A
    vtunes: np.ndarray                # V
    varactor: np.ndarray              # complex Y [vtune, amplitude]
    varactor_h3: np.ndarray           # third-harmonic current [vtune, amplitude], A
    array_base: np.ndarray            # Y of the capacitor array, every bit off, at F_ARRAY
    array_bits: dict                  # bit -> change of Y when that bit alone is on, at F_ARRAY
    tank_f: np.ndarray                # Hz
    tank: dict                        # band -> complex Y over tank_f (L1, L2 branch, wiring)
    noise: dict                       # band -> core and tail differential noise current, A^2/Hz


# ---------------------------------------------------------------------------------------------
# netlist pieces


def tank_subckt() -> str:
    """The assembly without its characterised blocks: L1, the L2 halves, the band switch and
    the wiring, as .subckt tank tp tn band en vdd vss."""
    text = ASSEMBLY.read_text()
    body = re.search(r"(?ims)^\.subckt\s+isstune\s+(.*?)^\.ends", text)
    if not body:
        raise BlockError(f"{ASSEMBLY}: no .subckt isstune")
    lines = body.group(1).split("\n")[1:]
    kept = [ln for ln in lines if ln.strip() and not ln.strip().startswith("*")
            and ln.split()[0].lower() not in BLOCK_INSTANCES]
    if not any(ln.split()[0].lower().startswith("xl1") for ln in kept):
        raise BlockError(f"{ASSEMBLY}: the tank has no L1")
    return "\n".join([".subckt tank tp tn band en vdd vss", *kept, ".ends tank"])


def _preamble(title, header, netlist, vdd, temp):
    lines = [f"* {title}", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines + [f'.include "{netlist}"', f'.include "{INDUCTORS}"',
                    f"vsup vdd_s 0 {vdd}", "rsup vdd_s vdd 0.1"]


def _digital(name, level, vdd):
    """A digital input driven through 1 kOhm, as the macro's benches drive it."""
    return [f"v{name} {name}_s 0 {vdd if level else 0}", f"r{name} {name}_s {name} 1k"]


def _drive(k, amplitude, cm, f=F_DRIVE):
    """Sources that hold tp_k and tn_k at cm +- amplitude/2 sin(2 pi f t)."""
    a = amplitude / 2
    return [f"vp{k} tp{k} {cm} dc 0 sin(0 {a:g} {f:g})", f"vn{k} tn{k} {cm} dc 0 sin(0 {-a:g} {f:g})"]


# ---------------------------------------------------------------------------------------------
# decks


def active_deck(header, netlist, vdd, temp, folder, band):
    """Core, tail and buffer in one band, a copy for each drive frequency and amplitude. The tank's common mode is
    the core's own: each copy's drive rides on a node held only by 10 pF, so it settles where
    the core draws no net current."""
    lines = _preamble("Isstune model: core, tail and buffer", header, netlist, vdd, temp)
    lines += _digital("en", 1, vdd) + _digital("lo", 0, vdd) + _digital("hi", 1, vdd)
    copies = []
    for f in F_ACTIVE[band]:
        for amplitude in AMPLITUDES:
            k = len(copies)
            copies.append((k, amplitude, f))
            lines += [f"iref{k} 0 iref{k} 50u", f"rref{k} iref{k} 0 1meg",
                      f"xtail{k} vdd 0 iref{k} en {BAND_NODE[band]} top{k} nbias{k} tail",
                      f"xcore{k} tp{k} tn{k} top{k} 0 core",
                      f"xbuf{k} tp{k} tn{k} nbias{k} outp{k} outn{k} vdd 0 buffer",
                      f"cdivp{k} outp{k} 0 100f", f"cdivn{k} outn{k} 0 100f",
                      f"ccm{k} cm{k} 0 10p", *_drive(k, amplitude, f"cm{k}", f)]
    return _transient(lines, copies, folder, f"active{band}")


def varactor_deck(header, netlist, vdd, temp, folder, vtunes=VTUNES):
    """The varactor pair, one copy for each vtune and amplitude, vtune through 1 kOhm."""
    lines = _preamble("Isstune model: varactor large-signal C-V", header, netlist, vdd, temp)
    lines.append("vcm cm 0 0.9")
    copies = []
    for j, vtune in enumerate(vtunes):
        lines += [f"vt{j} vt{j}_s 0 {vtune}", f"rt{j} vt{j}_s vt{j} 1k"]
        for amplitude in AMPLITUDES:
            k = len(copies)
            copies.append((k, amplitude, F_DRIVE))
            lines += [f"xvar{k} tp{k} tn{k} vt{j} vdd 0 varactor", *_drive(k, amplitude, "cm")]
    return _transient(lines, copies, folder, "varactor")


def _transient(lines, copies, folder, tag, t_stop=T_STOP):
    currents = " ".join(f"i(vp{k}) i(vn{k})" for k, _, _ in copies)
    f_low = min(f for _, _, f in copies)
    if t_stop < (CYCLES + 2) / f_low:
        raise BlockError(f"{tag}: {t_stop:g} s holds fewer than {CYCLES + 2} cycles")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=12",
              f"save {currents}",
              f"tran {T_STEP_MAX:g} {t_stop:g} {t_stop - (CYCLES + 2) / f_low:g} {T_STEP_MAX:g}",
              f"wrdata {folder / (tag + '.txt')} {currents}", ".endc", ".end"]
    return tag, "\n".join(lines) + "\n", copies


def array_ac_deck(header, netlist, vdd, temp, folder):
    """The capacitor array with every bit off, and with each bit on alone, .ac at F_ARRAY. Its
    large-signal C moves under 0.3% of the all-off C from 0.5 to 1.7 V of swing, so the
    small-signal sweep stands for it."""
    lines = _preamble("Isstune model: capacitor array bits, small signal", header, netlist, vdd, temp)
    lines += ["vcm cm 0 0.9"] + _digital("off", 0, vdd) + _digital("on", 1, vdd)
    states = ["none", *BITS]
    for k, bit in enumerate(states):
        pins = " ".join("on" if p == bit else "off" for p in ("b3", "b2", "b1", "b0", "t2", "t1", "t0"))
        lines += [f"xcap{k} tp{k} tn{k} {pins} vdd 0 capbank",
                  f"vp{k} tp{k} cm dc 0 ac 0.5", f"vn{k} tn{k} cm dc 0 ac -0.5"]
    vectors = " ".join(f"i(vp{k}) i(vn{k})" for k in range(len(states)))
    parts = " ".join(f"real(i(v{s}{k})) imag(i(v{s}{k}))" for k in range(len(states)) for s in "pn")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=12", f"save {vectors}",
              f"ac lin 3 {F_ARRAY[0]:g} {F_ARRAY[-1]:g}", f"wrdata {folder / 'array_ac.txt'} {parts}",
              ".endc", ".end"]
    return "array_ac", "\n".join(lines) + "\n", states


def tank_deck(header, netlist, vdd, temp, folder):
    """The tank's passive part in each band, .ac over the sweep, driven +-0.5 V at tp, tn."""
    lines = _preamble("Isstune model: tank without its blocks", header, netlist, vdd, temp)
    lines.append(tank_subckt())
    lines += _digital("en", 1, vdd) + _digital("lo", 0, vdd) + _digital("hi", 1, vdd)
    for band in (0, 1):
        lines += [f"xtank{band} tp{band} tn{band} {BAND_NODE[band]} en vdd 0 tank",
                  f"vp{band} tp{band} 0 dc 0 ac 0.5", f"vn{band} tn{band} 0 dc 0 ac -0.5"]
    start, stop, points = F_SWEEP
    lines += [".control", "set num_threads=1", "option numdgt=12",
              "set wr_vecnames", "save i(vp0) i(vn0) i(vp1) i(vn1)",
              f"ac lin {points} {start:g} {stop:g}",
              f"wrdata {folder / 'tank.txt'} real(i(vp0)) imag(i(vp0)) real(i(vn0)) imag(i(vn0))"
              " real(i(vp1)) imag(i(vp1)) real(i(vn1)) imag(i(vn1))",
              ".endc", ".end"]
    return "tank", "\n".join(lines) + "\n", None


def noise_deck(header, netlist, vdd, temp, folder, f0=1.5e9):
    """Core and tail at their operating point in each band, tp and tn joined through a
    noiseless 1 S transconductor: v(tp, tn) then reads the differential noise current."""
    lines = _preamble("Isstune model: core noise", header, netlist, vdd, temp)
    lines += _digital("en", 1, vdd) + _digital("lo", 0, vdd) + _digital("hi", 1, vdd)
    for band in (0, 1):
        lines += [f"iref{band} 0 iref{band} 50u", f"rref{band} iref{band} 0 1meg",
                  f"xtail{band} vdd 0 iref{band} en {BAND_NODE[band]} top{band} nbias{band} tail",
                  f"xcore{band} tp{band} tn{band} top{band} 0 core",
                  f"gload{band} tp{band} tn{band} tp{band} tn{band} 1"]
    lines += ["vac ac_in 0 dc 0 ac 1", "rac ac_in 0 1k"]
    lines += [".options sparse", ".control", "set num_threads=1", "option numdgt=12"]
    for band in (0, 1):
        lines += [f"noise v(tp{band},tn{band}) vac lin 1 {f0:g} {f0:g}",
                  "print onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "noise", "\n".join(lines) + "\n", None


# ---------------------------------------------------------------------------------------------
# results


def _differential(data, k, sign=1.0):
    """Differential current into a copy's block, (i_tp - i_tn) / 2; a source's current flows
    out of the block, so each is negated."""
    return -(data[f"p{k}"] - data[f"n{k}"]) / 2 * sign


def _fourier(path, copies):
    """Of each copy (k, A, f), over the last CYCLES whole cycles of its drive: the fundamental
    admittance Y = (I_sin + j I_cos) / A, and the third-harmonic current I_sin3 + j I_cos3."""
    names = [f"{s}{k}" for k, _, _ in copies for s in "pn"]
    data = measure.read_wrdata(path, names)
    y = [measure.admittance(data["t"], _differential(data, k), amplitude, f, CYCLES) for k, amplitude, f in copies]
    h3 = [measure.admittance(data["t"], _differential(data, k), 1.0, 3 * f, 3 * CYCLES) for k, _, f in copies]
    return np.array(y), np.array(h3)


def _complex_columns(path, count):
    """count complex pairs (p, n) of an .ac wrdata file: {"p0": complex array, "n0": ...}."""
    names = [f"{part}{s}{k}" for k in range(count) for s in "pn" for part in ("re", "im")]
    data = measure.read_wrdata(path, names)
    out = {"f": data["t"]}
    for k in range(count):
        for s in "pn":
            out[f"{s}{k}"] = data[f"re{s}{k}"] + 1j * data[f"im{s}{k}"]
    return out


def _noise_densities(log):
    """The two onoise_spectrum values printed by the noise deck, V/sqrt(Hz) across 1 Ohm,
    as current densities in A^2/Hz."""
    values = re.findall(r"(?m)^onoise_spectrum = (\S+)\s*$", log)
    if len(values) != 2:
        raise BlockError(f"noise deck: expected 2 onoise_spectrum lines, found {len(values)}")
    densities = [float(v) ** 2 for v in values]
    if not all(math.isfinite(v) and v > 0 for v in densities):
        raise BlockError(f"noise deck: unusable densities {densities}")
    return densities


def _run_parallel(decks, folder):
    """The decks in three ngspice processes at once, one thread each: each band's active deck
    alone, the rest in turn. Returns {tag: log text}; the first failure is raised."""
    groups = [["active0"], ["active1"], [tag for tag in decks if not tag.startswith("active")]]

    def run(tags):
        return {tag: spice.run_deck(decks[tag][1], folder, tag) for tag in tags}

    logs = {}
    with ThreadPoolExecutor(len(groups)) as pool:
        for found in [pool.submit(run, tags) for tags in groups]:
            logs |= found.result()
    return logs


def simulate(header, netlist, folder, vdd, temp=None, vtunes=VTUNES) -> Blocks:
    """Run every block deck at one corner in folder; return the reduced results. temp None
    keeps the header's temperature; a trim reading gives its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = (header, netlist, vdd, temp, folder)
    n_amp = len(AMPLITUDES)

    decks = {"active0": active_deck(*args, band=0), "active1": active_deck(*args, band=1),
             "varactor": varactor_deck(*args, vtunes=vtunes), "array_ac": array_ac_deck(*args),
             "tank": tank_deck(*args), "noise": noise_deck(*args)}
    logs = _run_parallel(decks, folder)

    active, active_h3 = {}, {}
    for band in (0, 1):
        _, _, copies = decks[f"active{band}"]
        active[band], active_h3[band] = (x.reshape(2, n_amp) for x in _fourier(folder / f"active{band}.txt", copies))

    _, _, copies = decks["varactor"]
    varactor, varactor_h3 = (x.reshape(len(vtunes), n_amp) for x in _fourier(folder / "varactor.txt", copies))

    _, _, states = decks["array_ac"]
    ac = _complex_columns(folder / "array_ac.txt", len(states))
    y = [-(ac[f"p{k}"] - ac[f"n{k}"]) / 2 for k in range(len(states))]
    array_base = y[0]
    array_bits = {bit: y[k + 1] - y[0] for k, bit in enumerate(BITS)}
    if min(step.imag.min() for step in array_bits.values()) <= 0:
        raise BlockError(f"capacitor array: a bit adds no capacitance: {array_bits}")

    ac = _complex_columns(folder / "tank.txt", 2)
    tank = {band: -(ac[f"p{band}"] - ac[f"n{band}"]) / 2 for band in (0, 1)}

    densities = _noise_densities(logs["noise"])

    return Blocks(vdd=vdd, temp=temp, amplitudes=np.array(AMPLITUDES), active=active, active_h3=active_h3,
                  vtunes=np.array(vtunes), varactor=varactor, varactor_h3=varactor_h3, array_base=array_base, array_bits=array_bits,
                  tank_f=ac["f"], tank=tank,
                  noise={0: densities[0], 1: densities[1]})
