# ------------------------------------------------------------------------------
# test_netlist.py   finger merging of extracted netlists
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from isstune import netlist
from isstune.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"


# ---- device table ----
def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            params = dict(w.split("=") for w in words[6:])
            found[words[0]] = (words[1:5], {k: float(v) for k, v in params.items()})
    return found


# ---- merging ----
def test_fingers_merge_with_areas_on_their_own_side():
    merged = devices(netlist.merge((CASES / "fingers.spice").read_text()))
    assert set(merged) == {"X0", "X4"}
    nodes, p = merged["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert (p["w"], p["nf"], p["l"]) == (15, 3, 0.15)
    assert (p["ad"], p["as"]) == (3, 7)      # X1's drain is on b: its 3 goes to the source side
    assert (p["pd"], p["ps"]) == (12, 20)


def test_other_length_dummy_and_passives_kept_apart():
    text = netlist.merge((CASES / "fingers.spice").read_text())
    assert devices(text)["X4"][1]["w"] == 5
    assert "X3 " not in text
    assert "C0 a b 1.5e-14" in text and "X5 a vss" in text


# ---- bad input ----
def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        netlist.merge(".subckt c a g\nX0 a g a a sky130_fd_pr__nfet_01v8 w=5 l=oops\n.ends c\n")


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        netlist.merge(".subckt c a g b\nX0 a g b b sky130_fd_pr__nfet_01v8 l=0.15\n.ends c\n")


# ---- SPICE numbers ----
def test_scale_suffixes_read():
    assert netlist.spice_number("2.9354k") == pytest.approx(2935.4)
    assert netlist.spice_number("3meg") == pytest.approx(3e6)
    assert netlist.spice_number("1.5e-14") == pytest.approx(1.5e-14)
    with pytest.raises(ValueError):
        netlist.spice_number("2.9x")
