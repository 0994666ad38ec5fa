# ------------------------------------------------------------------------------
# spice.py   one ngspice run in batch, failures raised
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?i)^\s*(error|fatal)|timestep too small|aborted")


class SimError(RuntimeError):
    """An ngspice run that exited non-zero or logged an error."""


def ngspice(deck_path, log_path):
    """Run one deck in batch in its own folder; return the log's text (ngspice's standard
    output). Its notes and warnings go to a .err file beside the log: written into the same
    file they can land inside a printed line and cut it. Raise SimError on a non-zero exit or
    an error, fatal, time-step or abort line in either file."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    err_path = log_path.with_suffix(".err")
    with open(log_path, "w") as out, open(err_path, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck_path.name], stdout=out, stderr=err,
                              cwd=deck_path.parent)
    text = log_path.read_text(errors="replace")
    notes = err_path.read_text(errors="replace")
    bad = [ln for ln in (text + "\n" + notes).split("\n") if FAILURE.search(ln)]
    if done.returncode or bad:
        raise SimError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {bad[:2]}; see {log_path}")
    return text


def run_deck(text, folder, tag):
    """Write deck TAG.sp into folder and run it; the log is TAG.log. Returns the log's text."""
    folder = Path(folder)
    path = folder / f"{tag}.sp"
    path.write_text(text)
    return ngspice(path, folder / f"{tag}.log")
