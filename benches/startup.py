# ------------------------------------------------------------------------------
# startup.py   runs the start-up deck with its device-stress lines
# ------------------------------------------------------------------------------
"""The stress lines name every MOSFET node of the netlist that signoff hands over, which
differs between the schematic and the extracted blocks, so they are typed into the deck
here, at run time, rather than included from a file made at build time."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import startup_post  # noqa: E402
import vcosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
SAVE = "*STRESS_SAVE"
MEASURE = "*STRESS_MEASURE"


def deck_text(header, netlist, vdd):
    """startup.sp with the models, cells, supply and stress lines filled in."""
    pairs = vcosim.stress_pairs([Path(netlist).read_text()])
    text = DECK.read_text()
    if text.count(SAVE) != 1 or text.count(MEASURE) != 3:
        raise vcosim.SimError(f"{DECK.name}: expected one save and three stress placeholders")
    title, body = text.split("\n", 1)
    body = body.replace(SAVE, vcosim.stress_save(pairs))
    body = body.replace(MEASURE, "\n".join(vcosim.stress_lines(pairs)))
    body = body.replace("$ROOT", str(ROOT))
    head = [title, f'.include "{header}"', f'.include "{netlist}"', f".param vdd={vdd}"]
    return "\n".join(head) + "\n" + body, list(pairs.values())


def main():
    env = vcosim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    # deck with this run's stress lines
    text, names = deck_text(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    (folder / "run.sp").write_text(text)
    log = vcosim.ngspice(folder / "run.sp", folder / "run.log")
    # worst stress pair of each transient
    for tag, k in re.findall(r"(?m)^stress_(\w+)_pair (\d+)", log):
        print(f"largest stress of {tag} at {names[int(k)]}", file=sys.stderr)
    # figures
    os.chdir(folder)
    startup_post.main()


if __name__ == "__main__":
    try:
        main()
    except (vcosim.SimError, ValueError, IndexError) as failure:
        print(f"start-up bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
