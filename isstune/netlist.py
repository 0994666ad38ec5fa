# ------------------------------------------------------------------------------
# netlist.py   merges the extracted fingers of each MOSFET
# ------------------------------------------------------------------------------
"""Magic extracts every finger of a multi-finger transistor as a device of its own, which
triples the time of a whole-macro transient. A finger drawn with drain and source swapped
gives its drain area to the merged device's source; a shorted dummy (d = g = s = b) is
dropped."""

from __future__ import annotations

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


# ---- parsing ----


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (2.9354k, 1.5e-14, 3meg)."""
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def _join_continuations(text):
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _device(line):
    """(name, [d, g, s, b], model, {param: float}) of a MOSFET line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOSFET.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError as bad:
            raise NetlistError(f"parameter {word!r} is not a number in: {line}") from bad
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], params


# ---- merging ----


def merge(text):
    """The netlist text with each MOSFET's parallel fingers merged into one device: fingers that
    share model, length, gate, bulk and the same two diffusion nets become one device of nf
    fingers whose w, ad, as, pd and ps add. Every other line is kept as it is."""
    out, groups, order = [], {}, []
    for line in _join_continuations(text):
        head = line.split()[0].lower() if line.split() else ""
        if head.startswith(".ends"):
            out += _flush(groups, order)
            groups, order = {}, []
            out.append(line)
            continue
        found = _device(line)
        if found is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = found
        if d == g == s == b:
            continue
        swap = (s, d) < (d, s)
        key = (model.lower(), round(params["l"], 6), g, b) + ((s, d) if swap else (d, s))
        if swap:
            for a, c in (("ad", "as"), ("pd", "ps")):
                params[a], params[c] = params.get(c, 0.0), params.get(a, 0.0)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "nf": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        merged = groups[key]
        merged["nf"] += int(params.get("nf", 1))
        for k in SUMMED:
            merged[k] += params.get(k, 0.0)
    if groups:
        raise NetlistError("MOSFETs outside a .subckt ... .ends block")
    return "\n".join(out) + "\n"


def _flush(groups, order):
    lines = []
    for key in order:
        _, length, g, b, d, s = key
        m = groups[key]
        lines.append(f"{m['name']} {d} {g} {s} {b} {m['model']} ad={m['ad']:.6g} pd={m['pd']:.6g} "
                     f"as={m['as']:.6g} ps={m['ps']:.6g} w={m['w']:.6g} l={length:.6g} nf={m['nf']}")
    return lines


# ---- command line ----


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m isstune.netlist IN.spice OUT.spice")
    source = Path(argv[1])
    if not source.is_file():
        sys.exit(f"netlist {source} not found")
    try:
        text = merge(source.read_text())
    except NetlistError as failure:
        sys.exit(f"{source}: {failure}")
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* {source.name} with parallel fingers merged by isstune/netlist.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)
