# ------------------------------------------------------------------------------
# vcosim.py   transient frequency points of the whole macro
# ------------------------------------------------------------------------------
"""All points of a run share one deck, so the kit's models load once; a .control loop sets
the digital and tuning sources between transients. Each transient runs 40 ns from an initial
condition near the expected amplitude, and the last 20 cycles of the window from 15 ns are
measured. The largest |Vgs|, |Vgd| and |Vds| of every MOSFET over that window is computed
inside ngspice. The bench drives vdd through 0.1 Ohm, digital inputs and vtune through
1 kOhm, iref as 50 uA with 1 MOhm in parallel, and each buffer output into 100 fF."""

import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isstune import measure  # noqa: E402
from isstune.spice import SimError, ngspice  # noqa: E402,F401

T_STOP = 40e-9      # s, longest point
T_SAVE = 15e-9      # s, start of the saved window; the last 20 cycles lie after it
T_STEP_MAX = 5e-12  # s, largest time step: about 100 a period at 1.9 GHz
CYCLES = 20         # cycles measured at the end of each point
# Initial condition: the tank nodes held KICK apart a side at the operating point. L1
# (a short at DC) then carries 2 KICK / Rs, whose energy rings up to about
# 2 KICK / Rs x sqrt(L1 / C), some 0.9 V differential peak, near the settled swing.
KICK = 0.0175       # V a side
MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")


@dataclasses.dataclass(frozen=True)
class Point:
    band: int     # 1 = high band
    code: int     # b3..b0
    trim: int     # t2..t0
    vtune: float  # V

    @property
    def name(self):
        return f"{'hb' if self.band else 'lb'}_c{self.code}_t{self.trim}_v{self.vtune:g}".replace(".", "p")


@dataclasses.dataclass
class Result:
    point: Point
    f_hz: float        # from the differential tank voltage
    f_out_hz: float    # from the differential buffer output, as a trim reading takes it
    swing_v: float     # differential tank swing, peak
    out_v: float       # smaller buffer output, peak a side
    idd_a: float       # mean supply current over the measured cycles
    stress_v: float    # largest |Vgs|, |Vgd|, |Vds| of any MOSFET over the saved window
    stress_at: str     # which device and terminals



def _subckts(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a SPICE text."""
    lines, found, current = [], {}, None
    for raw in text.split("\n"):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        plain = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "0", line)   # expressions hold blanks
        words = re.split(r"\s+", re.sub(r"\s*=\s*", "=", plain))
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head[0] == "x":
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            found[current][1].append((head, nodes[:-1], nodes[-1]))
    return found


def mosfets(texts, top="isstune", instance="xdut", connections=None):
    """[(device path, {d, g, s: flat node})] of every kit MOSFET under the top cell.

    Nodes are named as ngspice names them: a port takes the node it is joined to, an
    inner node is instance.path.node, and the bench's ground is 0.
    """
    cells = {}
    for text in texts:
        cells |= _subckts(text)
    if top not in cells:
        raise SimError(f"no .subckt {top} in the netlists")
    found = []

    def walk(name, path, mapping):
        ports, elements = cells[name]
        for inst, nodes, model in elements:
            flat = [mapping.get(n, n if n == "0" else f"{path}.{n}") for n in nodes]
            if MOS.match(model):
                found.append((f"{path}.{inst}", dict(zip("dgs", flat[:3]))))
            elif model in cells:
                walk(model, f"{path}.{inst}", dict(zip(cells[model][0], flat)))
            elif not model.startswith("sky130_fd_pr__"):
                raise SimError(f"{path}.{inst} is a {model}, which no netlist defines")

    walk(top, instance, connections or {p: p for p in cells[top][0]})
    return found


TOP_PORTS = "vdd vss iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn".split()


def bench_nodes():
    """The bench node that each port of the macro is joined to."""
    return {p: ("0" if p == "vss" else p) for p in TOP_PORTS}


INCLUDES = [ROOT / "spice" / "inductors.spice", ROOT / "spice" / "isstune.spice"]


def stress_pairs(netlist_texts):
    """{(node a, node b): 'device:terminals'} over every MOSFET of the macro in the bench:
    gate-source, gate-drain and drain-source, each node pair once."""
    texts = list(netlist_texts) + [p.read_text() for p in INCLUDES]
    pairs = {}
    for path, n in mosfets(texts, connections=bench_nodes()):
        for a, b, what in ((n["g"], n["s"], "gs"), (n["g"], n["d"], "gd"), (n["d"], n["s"], "ds")):
            if a != b:
                pairs.setdefault(tuple(sorted((a, b))), f"{path}:{what}")
    return pairs


def stress_save(pairs):
    """The .control line that keeps every node that a stress figure needs."""
    nodes = sorted({n for pair in pairs for n in pair} - {"0"})
    return "save " + " ".join(f"v({n})" for n in nodes)


def stress_lines(pairs):
    """.control lines that leave in stress_v the largest |v_a - v_b| over the current plot
    (every saved time point), and in stress_k the index of that pair."""
    lines = ["let stress_v = 0", "let stress_k = -1"]
    for m, (a, b) in enumerate(pairs):
        va, vb = (f"v({x})" if x != "0" else "0" for x in (a, b))
        lines += [f"let s = vecmax(abs({va} - {vb}))", "if s > stress_v", "let stress_v = s", f"let stress_k = {m}", "end"]
    return lines


def deck(points, header, netlist, vsup, temp=None, folder=Path(".")):
    """The text of one deck that runs every point in turn."""
    pairs = stress_pairs([Path(netlist).read_text()])
    lines = [f"* Isstune frequency points: {len(points)} transients", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f'.include "{netlist}"', *[f'.include "{p}"' for p in INCLUDES],
              f"vsup vdd_s 0 {vsup}", "rsup vdd_s vdd 0.1",
              "iref 0 iref 50u", "rref iref 0 1meg",
              "xdut vdd 0 iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn isstune",
              "* Each buffer output drives a 100 fF divider input (the next stage's load).",
              "cdivp outp 0 100f", "cdivn outn 0 100f"]
    for pin in ("en", "band", "b3", "b2", "b1", "b0", "t2", "t1", "t0", "vtune"):
        lines += [f"v{pin} {pin}_s 0 dc 0", f"r{pin} {pin}_s {pin} 1k"]
    lines += [f".ic v(xdut.tp)={0.6 + KICK:g} v(xdut.tn)={0.6 - KICK:g}",
              ".control", "set num_threads=1", "set wr_vecnames", "option numdgt=12",
              stress_save(pairs) + " v(xdut.tp) v(xdut.tn) v(outp) v(outn) vsup#branch"]
    for k, p in enumerate(points):
        bits = {"band": p.band, "en": 1, **{f"b{i}": (p.code >> i) & 1 for i in range(4)},
                **{f"t{i}": (p.trim >> i) & 1 for i in range(3)}}
        lines += [f"alter v{pin} dc = {vsup if on else 0}" for pin, on in bits.items()]
        lines.append(f"alter vvtune dc = {p.vtune}")
        lines.append(f"tran {T_STEP_MAX} {T_STOP} {T_SAVE} {T_STEP_MAX}")
        lines.append(f"wrdata {folder / (p.name + '.txt')} v(xdut.tp) v(xdut.tn) v(outp) v(outn) vsup#branch")
        lines += stress_lines(pairs)
        lines += [f"echo point {k} stress_v = $&stress_v at $&stress_k", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(pairs.values())


def run(points, header, netlist, folder, tag, vsup, temp=None):
    """Run the points; return a Result each. Raise SimError if ngspice or a measure fails."""
    folder = Path(folder)
    text, names = deck(points, header, netlist, vsup, temp, folder)
    path = folder / f"{tag}.sp"
    path.write_text(text)
    logtext = ngspice(path, folder / f"{tag}.log")
    stress = {int(k): (float(v), int(at)) for k, v, at in
              re.findall(r"(?m)^point (\d+) stress_v = (\S+) at (\d+)", logtext)}
    results = []
    for k, p in enumerate(points):
        if k not in stress:
            raise SimError(f"point {p.name} printed no stress figure; see {log}")
        data = measure.read_wrdata(folder / (p.name + ".txt"), ["tp", "tn", "outp", "outn", "isup"])
        t, vd = data["t"], data["tp"] - data["tn"]
        f = measure.frequency(t, vd, CYCLES)
        f_out = measure.frequency(t, data["outp"] - data["outn"], CYCLES)
        swing = measure.amplitude(t, vd, CYCLES)
        out = min(measure.amplitude(t, data[s], CYCLES) for s in ("outp", "outn"))
        start = t[-1] - CYCLES / f
        window = t >= start
        idd = -float(_mean(t[window], data["isup"][window]))
        results.append(Result(p, f, f_out, swing, out, idd, stress[k][0], names[stress[k][1]]))
    return results


def _mean(t, y):
    """Time average of y over t by the trapezoid rule."""
    import numpy as np
    return np.trapezoid(y, t) / (t[-1] - t[0])


def environment():
    """The corner as signoff passes it to a command bench."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SimError(f"run this through signoff: {', '.join(missing)} not set")
    return {k: os.environ[k] for k in need}
