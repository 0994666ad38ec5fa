# ------------------------------------------------------------------------------
# test_noise.py   phase noise of every path, on known answers
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from isstune import blocks as blk
from isstune import model as tank
from test_model import L1, c_total, synthetic

I_TAIL = 4.0e-3      # A, the synthetic tail's current at iref 50 uA
DC_TAIL = 0.05e-12   # F, the core's C that the tail's +5% adds
CM_SLOPE = 30.0      # V/A, the tank's common mode against the tail's current
KVCO = -300e6        # Hz/V, a local Kvco given to a point


# ---- arithmetic of one term ----
def test_a_term_gives_its_hand_solved_level():
    # 1 nA/rtHz at 10 GHz/A is 10 Hz/rtHz: S_f = 100 Hz^2/Hz, L = 100 / (2 x 1e12) = 5e-11
    term = tank.Term("tail", 1e-9, "A", 1e10)
    assert term.s_f == pytest.approx(100.0, rel=1e-12)
    assert term.dbc == pytest.approx(-103.0103, abs=1e-3)
    assert tank.Term("tail", 1e-9, "A", -1e10).dbc == pytest.approx(term.dbc, abs=1e-12)
    assert tank.Term("vb", 0.0, "V", 1e8).dbc == -math.inf


def test_two_equal_independent_sources_add_in_power():
    # 5 nV/rtHz at each gate, one gate's sensitivity Kvco / 2 = 150 MHz/V:
    # 2 x (0.75 Hz)^2 = 1.125 Hz^2/Hz, L = 10 log10(1.125 / 2e12) = -122.50 dBc/Hz
    feeds = tank.Term("gate_feed", 5e-9, "V", -KVCO / 2, count=2)
    assert feeds.dbc == pytest.approx(-122.499, abs=1e-3)


@pytest.mark.parametrize("direct, via, expected", [
    (-60e9, +20e9, 40e9),     # the common mode's path against the direct one
    (+20e9, -60e9, 40e9),     # the same pair in the other sign order
    (-60e9, -20e9, 80e9),     # both of one sign
    (+20e9, +60e9, 80e9),
])
def test_two_paths_of_one_source_add_in_amplitude(direct, via, expected):
    # via = df/dVcm x dVcm/dI: 2e8 Hz/V x (via / 2e8) V/A
    sensitivity = tank.tail_sensitivity(direct, 2e8, via / 2e8)
    assert abs(sensitivity) == pytest.approx(expected, rel=1e-12)
    term = tank.Term("tail", 1e-9, "A", sensitivity)
    assert term.dbc == pytest.approx(10 * math.log10((1e-9 * expected) ** 2 / 2e12), abs=1e-9)


def point(label, levels):
    terms = tuple(tank.Term(f"t{k}", 1.0, "V", math.sqrt(2e12 * 10 ** (dbc / 10))) for k, dbc in enumerate(levels))
    return tank.NoisePoint(label, None, KVCO, terms, 0.0, 0.0, I_TAIL, 1.0)


def test_total_adds_terms_in_power():
    # -120 and -120 dBc/Hz make -116.99
    assert point("top", (-120.0, -120.0)).total_dbc == pytest.approx(-120 + 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("order", [("top", "kvco"), ("kvco", "top")])
def test_the_worse_point_is_picked_in_either_order(order):
    levels = {"top": (-121.0, -125.0), "kvco": (-118.0, -130.0)}
    points = [point(label, levels[label]) for label in order]
    assert tank.worse(points).label == "kvco"


# ---- the model's slopes on a synthetic tank ----
def paths_of(blocks, feed=5e-9, vb=1e-9, vtune=4e-9, cm=6e-9, tail=0.15e-9, cm_to_gate=0.9):
    """NoisePaths of known densities, and moved decks whose only change is the core's C."""
    n = blocks.vtunes.size
    step = {}
    for band in (0, 1):
        f = blk.F_ACTIVE[band][1]
        index = [int(np.flatnonzero(np.isclose(blocks.amplitudes, a))[0]) for a in blk.AMPLITUDES_STEP]
        nominal = blocks.active[band][1, index]
        step[band] = blk.TailStep(f=f, amplitudes=np.array(blk.AMPLITUDES_STEP),
                                  y=nominal + 1j * 2 * math.pi * f * DC_TAIL, h3=np.zeros(len(index), complex))
    over = np.ones(n)
    return blk.NoisePaths(
        tail={0: tail ** 2, 1: tail ** 2}, cm={0: cm ** 2, 1: cm ** 2}, cm_with_tail={0: 1.0, 1: 1.0},
        vtunes=blocks.vtunes, gate_diff={b: 2 * feed ** 2 * over for b in (0, 1)},
        gate_mean={b: (vb ** 2 + feed ** 2 / 2) * over for b in (0, 1)},
        vtune_node={b: vtune ** 2 * over for b in (0, 1)},
        cm_to_gate={b: cm_to_gate * over + 0j for b in (0, 1)}, step=step)


class States:
    """Block results at solved states: the tail's current in proportion to iref, the common
    mode CM_SLOPE a tail ampere; the states asked for are kept."""

    def __init__(self):
        self.asked = None

    def __call__(self, states):
        self.asked = states
        return {band: [(I_TAIL * scale, 0.6 + CM_SLOPE * I_TAIL * scale) for scale, _, _ in found]
                for band, found in states.items()}


def with_paths(**densities):
    blocks = synthetic()
    return tank.Model(dataclasses.replace(blocks, paths=paths_of(blocks, **densities)), States())


def test_tail_slopes_follow_the_moved_capacitance():
    # The moved deck adds DC_TAIL to the tank for 5% more I_TAIL: f = 1 / (2 pi sqrt(L C))
    # falls by about f DC / (2 C), 106 MHz/mA here, or exactly to 1 / (2 pi sqrt(L (C + DC))).
    m = with_paths()
    found = m.total_phase_noise(3)
    c = c_total(0, 3, 0.3)
    f, f_up = (1 / (2 * math.pi * math.sqrt(L1 * x)) for x in (c, c + DC_TAIL))
    top = found[0][1][0]
    assert (top.label, top.op.vtune) == ("top", 0.3)
    assert top.df_di == pytest.approx((f_up - f) / (blk.TAIL_STEP * I_TAIL), rel=1e-4)
    assert top.df_di == pytest.approx(-f * DC_TAIL / (2 * c * blk.TAIL_STEP * I_TAIL), rel=0.03)
    assert top.dcm_di == pytest.approx(CM_SLOPE, rel=1e-9)
    assert top.i_tail == pytest.approx(I_TAIL, rel=1e-12)
    # the blocks are asked for both solutions of both points of each band, at the solved states
    asked = m.states.asked
    assert [scale for scale, _, _ in asked[0]] == pytest.approx([1.0, 1.05] * 2)
    base, up = m.moved_solutions(0, 3, 0.3)
    assert asked[0][0][1:] == pytest.approx((base.amplitude, base.f))
    assert asked[0][1][1:] == pytest.approx((up.amplitude, up.f)) and up.f < base.f


def test_every_term_at_a_setting():
    m = with_paths()
    moved = m.moved_solutions(1, 3, 0.9)
    means = [(I_TAIL, 0.6 + CM_SLOPE * I_TAIL), (I_TAIL * 1.05, 0.6 + CM_SLOPE * I_TAIL * 1.05)]
    p = m.noise_point(1, 3, 0.9, KVCO, "kvco", moved, means)
    terms = {t.source: t for t in p.terms}
    assert [t.source for t in p.terms] == ["core", "tail", "tank_cm", "gate_feed", "vb", "vtune"]
    assert terms["gate_feed"].density == pytest.approx(5e-9, rel=1e-9)
    assert terms["gate_feed"].count == 2 and terms["gate_feed"].sensitivity == pytest.approx(-KVCO / 2)
    assert terms["vb"].density == pytest.approx(1e-9, rel=1e-6)
    assert terms["vb"].sensitivity == pytest.approx(-KVCO)
    assert terms["vtune"].density == pytest.approx(4e-9) and terms["vtune"].sensitivity == pytest.approx(KVCO)
    # the common mode at the gates: -Kvco x 0.9 V/V, for the tank's own and the tail's path
    assert terms["tank_cm"].sensitivity == pytest.approx(-KVCO * 0.9)
    assert terms["tail"].sensitivity == pytest.approx(p.df_di + -KVCO * 0.9 * CM_SLOPE)
    core, _ = m.phase_noise(1, 3, m.b.noise[1], 0.9)
    assert terms["core"].dbc == pytest.approx(core, abs=1e-9)
    assert p.total_dbc == pytest.approx(10 * math.log10(sum(10 ** (t.dbc / 10) for t in p.terms)), abs=1e-9)


def test_the_second_point_is_at_the_largest_local_kvco():
    m = with_paths()
    found = m.total_phase_noise(3)
    for band in (0, 1):
        v, f, kvco = m.local_kvco(band, 0, 3)
        assert np.all(kvco < 0)
        worst, points = found[band]
        assert [p.label for p in points] == ["top", "kvco"]
        assert points[1].op.vtune == pytest.approx(v[int(np.argmax(np.abs(kvco)))])
        assert points[1].kvco == pytest.approx(np.max(np.abs(kvco)) * -1)
        assert worst == pytest.approx(max(p.total_dbc for p in points))


def test_the_kvco_point_follows_a_bent_c_v():
    # C rising as 1 - cos over the range puts the steepest C-V, and the largest |Kvco|,
    # inside the range rather than at its top
    blocks = synthetic()
    w = 2 * math.pi * blk.F_DRIVE
    c = 0.3e-12 + 0.6e-12 * (1 - np.cos(math.pi * (blocks.vtunes - 0.3) / 1.2)) / 2
    blocks = dataclasses.replace(blocks, varactor=np.repeat((1j * w * c)[:, None], blocks.amplitudes.size, axis=1))
    m = tank.Model(dataclasses.replace(blocks, paths=paths_of(blocks)), States())
    v, _, kvco = m.local_kvco(1, 0, 3)
    worst, points = m.total_phase_noise(3)[1]
    assert 0.6 <= points[1].op.vtune <= 1.0
    assert abs(points[1].kvco) == pytest.approx(np.max(np.abs(kvco))) and abs(points[1].kvco) > 3 * abs(points[0].kvco)


def test_the_paths_need_their_simulations():
    with pytest.raises(tank.ModelError, match="noise paths"):
        tank.Model(synthetic(), States()).total_phase_noise(3)
    with pytest.raises(tank.ModelError, match="solved states"):
        tank.Model(synthetic()).total_phase_noise(3)


# ---- noise lines in a log ----
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
noise_tail1 = 1.293040000000e-10
noise_cm1 = 5.739310000000e-09
ac_cm_gate_re1_0 = 8.835430000000e-01
"""


def test_noise_lines_are_read_and_squared():
    found = blk.read_densities(LOG, ["tail1", "cm1"])
    assert found["tail1"] == pytest.approx(1.29304e-10 ** 2, rel=1e-12)
    assert blk.read_echoes(LOG, "ac", ["cm_gate_re1_0"])["cm_gate_re1_0"] == pytest.approx(0.883543, rel=1e-12)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("noise_cm1 = 5.739310000000e-09\n", ""), "no line 'noise_cm1"),
    (LOG.replace("5.739310000000e-09", ""), "unusable value"),
    (LOG.replace("5.739310000000e-09", "5.73931000000e-0x"), "unusable value"),
    (LOG.replace("5.739310000000e-09", "nan"), "unusable value"),
    (LOG + "noise_cm1 = 1e-9\n", "twice"),
])
def test_a_missing_or_garbled_noise_line_raises(log, message):
    with pytest.raises(blk.BlockError, match=message):
        blk.read_densities(log, ["tail1", "cm1"])


def test_a_zero_density_raises():
    with pytest.raises(blk.BlockError, match="unusable noise densities"):
        blk.read_densities(LOG.replace("5.739310000000e-09", "0"), ["tail1", "cm1"])


# ---- the tank without its blocks ----
ASSEMBLY = """.subckt isstune vdd vss iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn
xl1  tp tn ind_l1
xsw  la lb band en fs vdd vss bandsw
xtail vdd vss iref en band b3 top nbias ivb fs tail
xvar tp tn vtune vdd vss ivb fs
+ varactor
Cw_tp tp vss 30f
.ends isstune
"""


def test_the_tank_drops_the_blocks_and_their_continuations(tmp_path, monkeypatch):
    path = tmp_path / "isstune.spice"
    path.write_text(ASSEMBLY)
    monkeypatch.setattr(blk, "ASSEMBLY", path)
    lines = blk.tank_subckt().splitlines()
    assert lines[0] == ".subckt tank tp tn band en fs vdd vss" and lines[-1] == ".ends tank"
    assert [ln.split()[0] for ln in lines[1:-1]] == ["xl1", "xsw", "Cw_tp"]


def test_a_kept_line_on_a_dropped_block_net_raises(tmp_path, monkeypatch):
    path = tmp_path / "isstune.spice"
    path.write_text(ASSEMBLY.replace("Cw_tp tp vss 30f", "Cw_tp tp nbias 30f"))
    monkeypatch.setattr(blk, "ASSEMBLY", path)
    with pytest.raises(blk.BlockError, match="nbias"):
        blk.tank_subckt()


def test_a_kept_line_on_a_port_the_tank_lacks_raises(tmp_path, monkeypatch):
    path = tmp_path / "isstune.spice"
    path.write_text(ASSEMBLY.replace("Cw_tp tp vss 30f", "Cw_tp tp vtune 30f"))
    monkeypatch.setattr(blk, "ASSEMBLY", path)
    with pytest.raises(blk.BlockError, match="vtune"):
        blk.tank_subckt()


# ---- cell ports in the netlist's order ----
CELLS = """.subckt tail vdd vss iref en band b3 top nbias ivb fs
.ends
.subckt varactor tp tn vtune vdd vss
+ ivb
.ends
"""


def test_instances_follow_the_netlists_ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    lines = ["xvar0 tp0 tn0 vt0 vdd 0 ivb0 lo varactor", "xtail0 vdd 0 iref0 en hi lo top0 nbias0 ivb0 fs0 tail",
             "vcm cm 0 0.9"]
    assert blk._by_port(lines, path) == ["xvar0 tp0 tn0 vt0 vdd 0 ivb0 varactor", *lines[1:]]
    path.write_text(CELLS.replace("+ ivb", "+ ivb trim"))
    with pytest.raises(blk.BlockError, match="trim"):
        blk._by_port(lines, path)
