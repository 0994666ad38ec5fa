# ------------------------------------------------------------------------------
# blocks.py   block simulations that the model is built from
# ------------------------------------------------------------------------------
"""Each block that hangs on the tank is simulated alone, driven at tp and tn by a sine of the
tank's amplitude, and reduced to its differential admittance at the fundamental, Y = G + jB
(a describing function). The tank's passive part (L1, the L2 halves with the band switch, and
the assembly's wiring) is an .ac sweep; the core's noise is a .noise at its operating point.

For the phase noise of every path, the active blocks are also driven with iref moved up by
5%, and a .noise at the offset reads the tail's output current, the tank's common mode and
the varactor's gates and vtune node. Once the model has solved a setting as it is and with
iref moved, the tail current and the tank's common mode are read at exactly those two states
(simulate_states): the common mode bends too sharply in A near the operating swing to
interpolate."""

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

# ---- noise paths ----
F_OFFSET = 1e6          # Hz, offset of the phase-noise estimate, where every path's .noise is read
IREF = 50e-6            # A, the reference current as the benches feed it
# iref moved up by 5% for the slope of the frequency and the common mode on the tail current.
# One-sided, it costs half the moved copies of a central step; on transistors at the high band
# top, the halves of 47.5, 50, 52.5 uA gave df/dI 2% either side of the central slope.
TAIL_STEP = 0.05
# The moved decks drive at three amplitudes of the grid only; the change of Y with the tail
# current is taken linear in A between them as A dY, which a current-limited core's I / A
# holds. Against all seven amplitudes, df/dI_tail moved by 2% in the low band, 0.3% in the high.
AMPLITUDES_STEP = (0.6, 1.0, 1.4)   # V
# The varactor's own vb resistor is about 1 kOhm; tail copies that feed no varactor load
# ivb with one of the same value.
R_IVB = "sky130_fd_pr__res_high_po W=1.41 L=3.1"
# A transient of many copies takes more than its share: each step iterates until the slowest
# copy converges. So the active blocks run a deck for each drive frequency, and the varactor
# a deck for each 3 vtunes: with the fast-settle varactor's schematic, 13 vtunes in one run
# took 158 s, in runs of 3 about 65 s.
VTUNES_A_DECK = 3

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
    paths: "NoisePaths | None" = None  # the other paths of the phase noise, when they were run


@dataclasses.dataclass
class TailStep:
    """The active blocks of one band with iref moved up by TAIL_STEP, at the band's upper
    drive frequency."""

    f: float                          # Hz
    amplitudes: np.ndarray            # V
    y: np.ndarray                     # complex Y [amplitude]
    h3: np.ndarray                    # third-harmonic current [amplitude], A


@dataclasses.dataclass
class NoisePaths:
    """Noise densities at F_OFFSET (.noise, flicker included) and the transfers that carry them
    to the varactor. Densities are one-sided, A^2/Hz or V^2/Hz; arrays run over vtunes."""

    tail: dict                        # band -> tail output current noise, A^2/Hz
    cm: dict                          # band -> tank common mode on a noiseless tail current, V^2/Hz
    cm_with_tail: dict                # band -> tank common mode on the tail, V^2/Hz
    vtunes: np.ndarray                # V
    gate_diff: dict                   # band -> [vtune] v(gp, gn), V^2/Hz
    gate_mean: dict                   # band -> [vtune] (v(gp) + v(gn)) / 2, V^2/Hz
    vtune_node: dict                  # band -> [vtune] the varactor's vtune node, 1 kOhm source, V^2/Hz
    cm_to_gate: dict                  # band -> [vtune] complex gate mean per volt of tank common mode
    step: dict                        # band -> TailStep


# ---------------------------------------------------------------------------------------------
# netlist pieces

TANK_PORTS = ("tp", "tn", "band", "en", "fs", "vdd", "vss")


def tank_subckt() -> str:
    """The assembly without its characterised blocks: L1, the L2 halves, the band switch and
    the wiring, as .subckt tank tp tn band en fs vdd vss. fs, the band switch's settling pulse
    from the tail, comes out as a port, which the decks hold low (the settled state)."""
    text = ASSEMBLY.read_text()
    body = re.search(r"(?ims)^\.subckt\s+isstune\s+(.*?)^\.ends", text)
    if not body:
        raise BlockError(f"{ASSEMBLY}: no .subckt isstune")
    joined = []
    for line in body.group(1).split("\n"):
        if line.strip().startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:]
        else:
            joined.append(line)
    ports = {w.lower() for w in joined[0].split()}
    kept = [ln for ln in joined[1:] if ln.strip() and not ln.strip().startswith("*")
            and ln.split()[0].lower() not in BLOCK_INSTANCES]
    if not any(ln.split()[0].lower().startswith("xl1") for ln in kept):
        raise BlockError(f"{ASSEMBLY}: the tank has no L1")
    # A macro port, or a net of a dropped block, that the tank keeps but does not bring out
    # would float inside it.
    dropped = [ln for ln in joined[1:] if ln.strip() and not ln.strip().startswith("*")
               and ln.split()[0].lower() in BLOCK_INSTANCES]
    nets = {w.lower() for ln in kept for w in ln.split()[1:] if "=" not in w}
    block_nets = {w.lower() for ln in dropped for w in ln.split()[1:-1] if "=" not in w}
    stray = sorted((nets & (ports | block_nets)) - set(TANK_PORTS))
    if stray:
        raise BlockError(f"{ASSEMBLY}: the tank's remaining lines use nets it does not bring out: {stray}")
    return "\n".join([".subckt tank " + " ".join(TANK_PORTS), *kept, ".ends tank"])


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


def _tail(k, band, top, ivb, scale=1.0):
    """A tail copy fed as the benches feed it: iref from a current source with 1 MOhm, en
    high, b3 low; its fs is left open."""
    return [f"iref{k} 0 iref{k} {IREF * scale:.6g}", f"rref{k} iref{k} 0 1meg",
            f"xtail{k} vdd 0 iref{k} en {BAND_NODE[band]} lo {top} nbias{k} {ivb} fs{k} tail"]


def _active(k, band, amplitude, f, scale=1.0):
    """Core, tail and buffer driven at tp_k, tn_k; vtop_k reads the tail's current into the core."""
    return [*_tail(k, band, f"top{k}", f"ivb{k}", scale), f"xrivb{k} ivb{k} 0 0 {R_IVB}",
            f"vtop{k} top{k} topc{k} 0",
            f"xcore{k} tp{k} tn{k} topc{k} 0 core",
            f"xbuf{k} tp{k} tn{k} nbias{k} outp{k} outn{k} vdd 0 buffer",
            f"cdivp{k} outp{k} 0 100f", f"cdivn{k} outn{k} 0 100f",
            f"ccm{k} cm{k} 0 10p", *_drive(k, amplitude, f"cm{k}", f)]


def _controls(vdd):
    return _digital("en", 1, vdd) + _digital("lo", 0, vdd) + _digital("hi", 1, vdd)


# The decks write the tail and the varactor with their ports in this order; _by_port puts
# each instance in the order that the netlist defines and drops a port the cell lacks.
PORTS = {"tail": ("vdd", "vss", "iref", "en", "band", "b3", "top", "nbias", "ivb", "fs"),
         "varactor": ("tp", "tn", "vtune", "vdd", "vss", "ivb", "fs")}


def _cell_ports(netlist):
    """{cell: ports} of the cells in PORTS as the netlist defines them."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = {}
    for cell in PORTS:
        line = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
        if not line:
            raise BlockError(f"{netlist}: no .subckt {cell}")
        found[cell] = [w.lower() for w in line.group(1).split() if "=" not in w]
    return found


def _by_port(lines, netlist):
    """The deck's lines with each tail and varactor instance in its netlist's port order."""
    ports = _cell_ports(netlist)
    out = []
    for line in lines:
        words = line.split()
        cell = words[-1] if words and words[0].lower().startswith("x") else None
        if cell in PORTS:
            nodes = dict(zip(PORTS[cell], words[1:-1]))
            unknown = [port for port in ports[cell] if port not in nodes]
            if len(words) != len(PORTS[cell]) + 2 or unknown:
                raise BlockError(f"{netlist}: {cell} has ports {ports[cell]}; the decks drive {list(PORTS[cell])}")
            line = " ".join([words[0], *(nodes[port] for port in ports[cell]), cell])
        out.append(line)
    return out


# ---------------------------------------------------------------------------------------------
# decks


def active_deck(header, netlist, vdd, temp, folder, band, m):
    """Core, tail and buffer in one band at its drive frequency m, a copy for each amplitude.
    The tank's common mode is the core's own: each copy's drive rides on a node held only by
    10 pF, so it settles where the core draws no net current."""
    lines = _preamble("Isstune model: core, tail and buffer", header, netlist, vdd, temp) + _controls(vdd)
    f = F_ACTIVE[band][m]
    copies = []
    for amplitude in AMPLITUDES:
        k = len(copies)
        copies.append((k, amplitude, f))
        lines += _active(k, band, amplitude, f)
    return _transient(_by_port(lines, netlist), copies, folder, f"active{band}_{m}")


def step_deck(header, netlist, vdd, temp, folder, band):
    """The active deck of one band at its upper drive frequency with iref moved up by
    TAIL_STEP, at AMPLITUDES_STEP."""
    lines = _preamble("Isstune model: core, tail and buffer, iref moved", header, netlist, vdd, temp) + _controls(vdd)
    f = F_ACTIVE[band][1]
    copies = []
    for amplitude in AMPLITUDES_STEP:
        k = len(copies)
        copies.append((k, amplitude, f))
        lines += _active(k, band, amplitude, f, 1 + TAIL_STEP)
    return _transient(_by_port(lines, netlist), copies, folder, f"step{band}")


def state_deck(header, netlist, vdd, temp, folder, band, states):
    """Core, tail and buffer of one band at given states (iref scale, amplitude, f), keeping
    each copy's tail current and the tank's common mode."""
    lines = _preamble("Isstune model: tail current and common mode at solved states", header, netlist, vdd, temp)
    lines += _controls(vdd)
    copies = []
    for scale, amplitude, f in states:
        k = len(copies)
        copies.append((k, amplitude, f))
        lines += _active(k, band, amplitude, f, scale)
    means = [v for k, _, _ in copies for v in (f"i(vtop{k})", f"v(cm{k})")]
    return _transient(_by_port(lines, netlist), copies, folder, f"state{band}", means=means)


def varactor_deck(header, netlist, vdd, temp, folder, vtunes=VTUNES, tag="varactor"):
    """The varactor pair, one copy for each vtune and amplitude, vtune through 1 kOhm, fs low.
    One tail, its top on a core at rest, feeds ivb to a reference varactor; each copy's ivb is
    a copy of that current (a current-controlled source), so the copies need no tail each."""
    lines = _preamble("Isstune model: varactor large-signal C-V", header, netlist, vdd, temp) + _controls(vdd)
    lines += ["vcm cm 0 0.9",
              *_tail("ref", 1, "topref", "ivbref"), "xcoreref restref restref topref 0 core",
              "vivbref ivbref ivbvar 0", "xvarref cm cm cm vdd 0 ivbvar lo varactor"]
    copies = []
    for j, vtune in enumerate(vtunes):
        lines += [f"vt{j} vt{j}_s 0 {vtune}", f"rt{j} vt{j}_s vt{j} 1k"]
        for amplitude in AMPLITUDES:
            k = len(copies)
            copies.append((k, amplitude, F_DRIVE))
            lines += [f"fivb{k} 0 ivb{k} vivbref 1",
                      f"xvar{k} tp{k} tn{k} vt{j} vdd 0 ivb{k} lo varactor", *_drive(k, amplitude, "cm")]
    return _transient(_by_port(lines, netlist), copies, folder, tag)


def _transient(lines, copies, folder, tag, t_stop=T_STOP, means=()):
    vectors = " ".join([f"i(vp{k}) i(vn{k})" for k, _, _ in copies] + list(means))
    f_low = min(f for _, _, f in copies)
    if t_stop < (CYCLES + 2) / f_low:
        raise BlockError(f"{tag}: {t_stop:g} s holds fewer than {CYCLES + 2} cycles")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=12",
              f"save {vectors}",
              f"tran {T_STEP_MAX:g} {t_stop:g} {t_stop - (CYCLES + 2) / f_low:g} {T_STEP_MAX:g}",
              f"wrdata {folder / (tag + '.txt')} {vectors}", ".endc", ".end"]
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
    lines += _controls(vdd)
    for band in (0, 1):
        lines += [f"xtank{band} tp{band} tn{band} {BAND_NODE[band]} en lo vdd 0 tank",
                  f"vp{band} tp{band} 0 dc 0 ac 0.5", f"vn{band} tn{band} 0 dc 0 ac -0.5"]
    start, stop, points = F_SWEEP
    lines += [".control", "set num_threads=1", "option numdgt=12",
              "set wr_vecnames", "save i(vp0) i(vn0) i(vp1) i(vn1)",
              f"ac lin {points} {start:g} {stop:g}",
              f"wrdata {folder / 'tank.txt'} real(i(vp0)) imag(i(vp0)) real(i(vn0)) imag(i(vn0))"
              " real(i(vp1)) imag(i(vp1)) real(i(vn1)) imag(i(vn1))",
              ".endc", ".end"]
    return "tank", "\n".join(lines) + "\n", None


def _noise(output, name, f=F_OFFSET):
    """A .noise at one frequency whose output density is printed as `noise_NAME = value`."""
    return [f"noise {output} vac lin 1 {f:g} {f:g}", f"let noise_{name} = onoise_spectrum", f"print noise_{name}",
            "destroy all"]


def noise_deck(header, netlist, vdd, temp, folder, f0=1.5e9, paths=False):
    """Core and tail at their operating point in each band, tp and tn joined through a
    noiseless 1 S transconductor: v(tp, tn) then reads the differential noise current.
    With paths, each band also has the tail driving the core on the tank, where a noiseless
    1 Ohm transresistance reads the tail's output current and a noiseless average the tank's
    common mode, and the same core and tank on a noiseless current of the tail's value."""
    lines = _preamble("Isstune model: core noise", header, netlist, vdd, temp) + _controls(vdd)
    for band in (0, 1):
        lines += [*_tail(band, band, f"top{band}", f"ivb{band}"), f"xrivb{band} ivb{band} 0 0 {R_IVB}",
                  f"xcore{band} tp{band} tn{band} top{band} 0 core",
                  f"gload{band} tp{band} tn{band} tp{band} tn{band} 1"]
    if paths:
        lines.append(tank_subckt())
        for band in (0, 1):
            t, q = f"t{band}", f"q{band}"
            lines += [*_tail(t, band, f"top{t}", f"ivb{t}"), f"xrivb{t} ivb{t} 0 0 {R_IVB}",
                      f"vsense{t} top{t} topc{t} 0", f"hsense{t} itail{t} 0 vsense{t} 1"]
            for c, top in ((t, f"topc{t}"), (q, f"topc{q}")):
                lines += [f"xcore{c} tp{c} tn{c} {top} 0 core",
                          f"xtank{c} tp{c} tn{c} {BAND_NODE[band]} en lo vdd 0 tank",
                          f"ecm{c} cm{c} 0 poly(2) tp{c} 0 tn{c} 0 0 0.5 0.5"]
            lines.append(f"isource{q} 0 topc{q} dc 0")
    lines += ["vac ac_in 0 dc 0 ac 1", "rac ac_in 0 1k"]
    lines += [".options sparse", ".control", "set num_threads=1", "option numdgt=12"]
    for band in (0, 1):
        lines += _noise(f"v(tp{band},tn{band})", f"core_diff{band}", f0)
    if paths:
        lines.append("op")
        lines += [f"let itail{band} = i(vsenset{band})" for band in (0, 1)]
        lines += [f"alter isourceq{band} dc = $&itail{band}" for band in (0, 1)]
        lines.append("destroy all")
        for band in (0, 1):
            lines += _noise(f"v(itailt{band})", f"tail{band}")
            lines += _noise(f"v(cmt{band})", f"cm_with_tail{band}")
            lines += _noise(f"v(cmq{band})", f"cm{band}")
    lines += [".endc", ".end"]
    return "noise", "\n".join(_by_port(lines, netlist)) + "\n", None


def varactor_noise_deck(header, netlist, vdd, temp, folder, vtunes=VTUNES):
    """The varactor alone at each vtune, tp and tn on a noiseless common mode, ivb from its own
    tail (top on a core at rest), fs low. One copy a band has vtune from an ideal source: its
    gates' difference and mean hold the feeds and vb only, and .ac reads the common mode's
    share at the gates. The other has vtune through 1 kOhm, for the vtune node's noise."""
    lines = _preamble("Isstune model: varactor gate and vtune noise", header, netlist, vdd, temp) + _controls(vdd)
    for band in (0, 1):
        for c in (f"i{band}", f"r{band}"):
            lines += [*_tail(c, band, f"top{c}", f"ivb{c}"), f"xcore{c} rest{c} rest{c} top{c} 0 core",
                      f"vcm{c} cm{c} 0 dc 0.9" + (" ac 1" if c.startswith("i") else ""),
                      f"xvar{c} cm{c} cm{c} vt{c} vdd 0 ivb{c} lo varactor",
                      f"egate{c} gate{c} 0 poly(2) xvar{c}.gp 0 xvar{c}.gn 0 0 0.5 0.5"]
        lines += [f"vtunei{band} vti{band} 0 dc {vtunes[0]}",
                  f"vtuner{band} vtsr{band} 0 dc {vtunes[0]}", f"rtuner{band} vtsr{band} vtr{band} 1k"]
    lines += ["vac ac_in 0 dc 0 ac 1", "rac ac_in 0 1k"]
    lines += [".options sparse", ".control", "set num_threads=1", "option numdgt=12"]
    for j, vtune in enumerate(vtunes):
        for band in (0, 1):
            lines += [f"alter vtunei{band} dc = {vtune}", f"alter vtuner{band} dc = {vtune}"]
        for band in (0, 1):
            lines += _noise(f"v(xvari{band}.gp,xvari{band}.gn)", f"gate_diff{band}_{j}")
            lines += _noise(f"v(gatei{band})", f"gate_mean{band}_{j}")
            lines += _noise(f"v(vtr{band})", f"vtune_node{band}_{j}")
        lines.append(f"ac lin 1 {F_OFFSET:g} {F_OFFSET:g}")
        for band in (0, 1):
            lines += [f"let ac_cm_gate_re{band}_{j} = real(v(gatei{band}))",
                      f"let ac_cm_gate_im{band}_{j} = imag(v(gatei{band}))",
                      f"print ac_cm_gate_re{band}_{j} ac_cm_gate_im{band}_{j}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "noise_var", "\n".join(_by_port(lines, netlist)) + "\n", None


# ---------------------------------------------------------------------------------------------
# results


def _differential(data, k, sign=1.0):
    """Differential current into a copy's block, (i_tp - i_tn) / 2; a source's current flows
    out of the block, so each is negated."""
    return -(data[f"p{k}"] - data[f"n{k}"]) / 2 * sign


def _read_transient(path, copies, means=()):
    """A transient's wrdata: {"p0": i(vp0), "n0": ..., then the means' vectors by name}."""
    names = [f"{s}{k}" for k, _, _ in copies for s in "pn"] + list(means)
    return measure.read_wrdata(path, names)


def _fourier(data, copies):
    """Of each copy (k, A, f), over the last CYCLES whole cycles of its drive: the fundamental
    admittance Y = (I_sin + j I_cos) / A, and the third-harmonic current I_sin3 + j I_cos3."""
    y = [measure.admittance(data["t"], _differential(data, k), amplitude, f, CYCLES) for k, amplitude, f in copies]
    h3 = [measure.admittance(data["t"], _differential(data, k), 1.0, 3 * f, 3 * CYCLES) for k, _, f in copies]
    return np.array(y), np.array(h3)


def _cycle_mean(t, v, f, points=64):
    """Mean of v over the last CYCLES whole cycles of f, resampled at `points` a period."""
    span = CYCLES / f
    m = CYCLES * points
    return float(np.mean(np.interp(t[-1] - span + (np.arange(m) + 0.5) * span / m, t, v)))


def _complex_columns(path, count):
    """count complex pairs (p, n) of an .ac wrdata file: {"p0": complex array, "n0": ...}."""
    names = [f"{part}{s}{k}" for k in range(count) for s in "pn" for part in ("re", "im")]
    data = measure.read_wrdata(path, names)
    out = {"f": data["t"]}
    for k in range(count):
        for s in "pn":
            out[f"{s}{k}"] = data[f"re{s}{k}"] + 1j * data[f"im{s}{k}"]
    return out


PRINTED = re.compile(r"(?m)^(noise|ac)_(\w+) = ?(.*?)\s*$")


def read_echoes(log, kind, names):
    """{name: value} of the lines `KIND_NAME = value` that a deck printed, for each of names.
    A name that is missing or given twice, or a value that is no finite number, raises."""
    found = {}
    for k, name, value in PRINTED.findall(log):
        if k == kind:
            if name in found:
                raise BlockError(f"{kind}_{name}: printed twice")
            found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"no line '{kind}_{name} = value' in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise BlockError(f"{kind}_{name}: unusable value {found[name]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{kind}_{name}: unusable value {found[name]!r}")
        values[name] = value
    return values


def read_densities(log, names):
    """The noise densities printed as `noise_NAME = value` (V/sqrt(Hz)), squared: V^2/Hz, or
    A^2/Hz across 1 Ohm. A density that is not positive raises."""
    densities = {name: v ** 2 for name, v in read_echoes(log, "noise", names).items()}
    bad = {name: v for name, v in densities.items() if not v > 0}
    if bad:
        raise BlockError(f"unusable noise densities {bad}")
    return densities


def _rank(tag):
    return next(k for k, prefix in enumerate(LONGEST) if tag.startswith(prefix))


def _run_parallel(decks, folder, processes=3):
    """The decks in `processes` ngspice runs at once, one thread each, the longest first in
    the order of LONGEST; each run takes the next deck when it is done. Returns {tag: log
    text}; the first failure is raised."""
    order = sorted(decks, key=_rank)

    def run(tag):
        return tag, spice.run_deck(decks[tag][1], folder, tag)

    logs = {}
    with ThreadPoolExecutor(processes) as pool:
        for found in [pool.submit(run, tag) for tag in order]:
            tag, text = found.result()
            logs[tag] = text
    return logs


# Deck tags from the longest run to the shortest, by their first letters.
LONGEST = ("active", "varactor", "state", "step", "noise_var", "noise", "array_ac", "tank")


def _step(data, copies, band):
    """TailStep of a moved deck's wrdata."""
    y, h3 = _fourier(data, copies)
    return TailStep(f=F_ACTIVE[band][1], amplitudes=np.array(AMPLITUDES_STEP), y=y, h3=h3)


def _paths(logs, folder, decks, vtunes):
    """NoisePaths from the noise decks' logs and the moved decks' records."""
    bands = (0, 1)
    main = read_densities(logs["noise"], [f"{name}{b}" for b in bands for name in ("tail", "cm_with_tail", "cm")])
    count = range(len(vtunes))
    names = [f"{name}{b}_{j}" for b in bands for j in count for name in ("gate_diff", "gate_mean", "vtune_node")]
    var = read_densities(logs["noise_var"], names)
    ac = read_echoes(logs["noise_var"], "ac", [f"cm_gate_{part}{b}_{j}" for b in bands for j in count
                                                for part in ("re", "im")])
    step = {}
    for band in bands:
        _, _, copies = decks[f"step{band}"]
        step[band] = _step(_read_transient(folder / f"step{band}.txt", copies), copies, band)

    def over_vtune(name, b):
        return np.array([var[f"{name}{b}_{j}"] for j in count])

    return NoisePaths(
        tail={b: main[f"tail{b}"] for b in bands}, cm={b: main[f"cm{b}"] for b in bands},
        cm_with_tail={b: main[f"cm_with_tail{b}"] for b in bands}, vtunes=np.array(vtunes),
        gate_diff={b: over_vtune("gate_diff", b) for b in bands},
        gate_mean={b: over_vtune("gate_mean", b) for b in bands},
        vtune_node={b: over_vtune("vtune_node", b) for b in bands},
        cm_to_gate={b: np.array([complex(ac[f"cm_gate_re{b}_{j}"], ac[f"cm_gate_im{b}_{j}"]) for j in count])
                    for b in bands},
        step=step)


def simulate(header, netlist, folder, vdd, temp=None, vtunes=VTUNES, paths=False) -> Blocks:
    """Run every block deck at one corner in folder; return the reduced results. temp None
    keeps the header's temperature; a trim reading gives its own. paths adds the moved
    active decks and the noise of every path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = (header, netlist, vdd, temp, folder)
    n_amp = len(AMPLITUDES)
    parts = [tuple(vtunes[k:k + VTUNES_A_DECK]) for k in range(0, len(vtunes), VTUNES_A_DECK)]
    decks = {f"active{band}_{m}": active_deck(*args, band=band, m=m) for band in (0, 1) for m in (0, 1)}
    decks |= {f"varactor{k}": varactor_deck(*args, vtunes=part, tag=f"varactor{k}") for k, part in enumerate(parts)}
    decks |= {"array_ac": array_ac_deck(*args), "tank": tank_deck(*args), "noise": noise_deck(*args, paths=paths)}
    if paths:
        decks |= {"step0": step_deck(*args, band=0), "step1": step_deck(*args, band=1),
                  "noise_var": varactor_noise_deck(*args, vtunes=vtunes)}
    logs = _run_parallel(decks, folder)

    active, active_h3 = {}, {}
    for band in (0, 1):
        found = []
        for m in (0, 1):
            _, _, copies = decks[f"active{band}_{m}"]
            found.append(_fourier(_read_transient(folder / f"active{band}_{m}.txt", copies), copies))
        active[band], active_h3[band] = (np.array([part[k] for part in found]) for k in (0, 1))

    found = []
    for k in range(len(parts)):
        _, _, copies = decks[f"varactor{k}"]
        found.append(_fourier(_read_transient(folder / f"varactor{k}.txt", copies), copies))
    varactor, varactor_h3 = (np.concatenate([part[m] for part in found]).reshape(len(vtunes), n_amp) for m in (0, 1))

    _, _, states = decks["array_ac"]
    ac = _complex_columns(folder / "array_ac.txt", len(states))
    y = [-(ac[f"p{k}"] - ac[f"n{k}"]) / 2 for k in range(len(states))]
    array_base = y[0]
    array_bits = {bit: y[k + 1] - y[0] for k, bit in enumerate(BITS)}
    if min(step.imag.min() for step in array_bits.values()) <= 0:
        raise BlockError(f"capacitor array: a bit adds no capacitance: {array_bits}")

    ac = _complex_columns(folder / "tank.txt", 2)
    tank = {band: -(ac[f"p{band}"] - ac[f"n{band}"]) / 2 for band in (0, 1)}

    densities = read_densities(logs["noise"], ["core_diff0", "core_diff1"])

    return Blocks(vdd=vdd, temp=temp, amplitudes=np.array(AMPLITUDES), active=active, active_h3=active_h3,
                  vtunes=np.array(vtunes), varactor=varactor, varactor_h3=varactor_h3, array_base=array_base, array_bits=array_bits,
                  tank_f=ac["f"], tank=tank,
                  noise={0: densities["core_diff0"], 1: densities["core_diff1"]},
                  paths=_paths(logs, folder, decks, vtunes) if paths else None)


def simulate_states(header, netlist, folder, vdd, temp, states):
    """The mean tail current (A) and tank common mode (V) over the Fourier window at each
    state, states {band: [(iref scale, amplitude, f), ...]}; returns {band: [(current, cm)]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {f"state{band}": state_deck(header, netlist, vdd, temp, folder, band, found)
             for band, found in states.items() if found}
    _run_parallel(decks, folder)
    means = {}
    for band, found in states.items():
        _, _, copies = decks[f"state{band}"]
        names = [v for k, _, _ in copies for v in (f"i(vtop{k})", f"v(cm{k})")]
        data = _read_transient(folder / f"state{band}.txt", copies, names)
        means[band] = [(_cycle_mean(data["t"], data[f"i(vtop{k})"], f), _cycle_mean(data["t"], data[f"v(cm{k})"], f))
                       for k, _, f in copies]
    return means
