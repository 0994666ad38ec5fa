# ------------------------------------------------------------------------------
# startup.py   runs the start-up deck with its device-stress lines
# ------------------------------------------------------------------------------
"""The stress lines name every MOSFET node of the netlist that signoff hands over, which
differs between the schematic and the extracted blocks, so they are typed into the deck
here, at run time, rather than included from a file made at build time."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import startup_post  # noqa: E402
import vcosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
SAVE = "*STRESS_SAVE"
FIRST_CASE = "* low band, vtune 0.9 V"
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


def split_cases(text):
    """The deck cut into one deck a transient, each with the shared part ahead of its case;
    a later case keeps the alterparam and reset lines that set it up."""
    first = text.index(FIRST_CASE)
    common, rest = text[:first], text[first:]
    rest, tail = rest.rsplit(".endc", 1)
    cases = rest.split("destroy all\n")
    if len(cases) != 3:
        raise vcosim.SimError(f"{DECK.name}: expected three transients, found {len(cases)}")
    return [common + case + ".endc" + tail for case in cases]


def main():
    env = vcosim.environment()
    folder = Path(env["SIGNOFF_DIR"])

    # ---- one deck a transient, with this run's stress lines ----
    text, names = deck_text(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    decks = split_cases(text)
    for k, deck in enumerate(decks):
        (folder / f"run{k}.sp").write_text(deck)

    # ---- three ngspice runs at once, one thread each ----
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = [pool.submit(vcosim.ngspice, folder / f"run{k}.sp", folder / f"run{k}.log") for k in range(len(decks))]
        log = "\n".join(run.result() for run in runs)
    (folder / "run.log").write_text(log)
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
