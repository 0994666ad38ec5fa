# ------------------------------------------------------------------------------
# test_model.py   the tank model on blocks with known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from isstune import blocks as blk
from isstune import model as tank

L1 = 4.0e-9          # H
G_TANK = 2.0e-3      # S, the tank's own loss
C_FIXED = 1.0e-12    # F, array with every bit off
C_LSB = 0.15e-12     # F, binary bit 0; bit k is 2^k of it
C_TRIM = 0.12e-12    # F, trim bit 0
A_SET = 1.0          # V, where the core's conductance cancels the tank's loss


def varactor_c(vtune):
    return 0.3e-12 + 0.6e-12 * (vtune - 0.3) / 1.2


def synthetic(core_g=None, varactor_h3=0.0):
    """Blocks of an ideal tank: L1 with a parallel loss, linear capacitors, and a core whose
    conductance cancels the loss at A_SET."""
    amplitudes = np.array(blk.AMPLITUDES)
    g = core_g if core_g is not None else -(G_TANK + 3e-3) + 3e-3 * amplitudes / A_SET
    active = {band: np.array([g + 1j * 2 * math.pi * f * 0.4e-12 for f in blk.F_ACTIVE[band]]) for band in (0, 1)}
    zeros = {band: np.zeros((2, amplitudes.size), complex) for band in (0, 1)}
    vtunes = np.array(blk.VTUNES)
    w_drive = 2 * math.pi * blk.F_DRIVE
    varactor = np.array([[1j * w_drive * varactor_c(v)] * amplitudes.size for v in vtunes])
    w_array = 2 * math.pi * np.array(blk.F_ARRAY)
    bits = {f"b{k}": 1j * w_array * C_LSB * 2 ** k for k in range(4)} | {f"t{k}": 1j * w_array * C_TRIM * 2 ** k for k in range(3)}
    f = np.linspace(*blk.F_SWEEP)
    tank_y = G_TANK + 1 / (1j * 2 * math.pi * f * L1)
    return blk.Blocks(vdd=1.8, temp=27.0, amplitudes=amplitudes, active=active, active_h3=zeros, vtunes=vtunes,
                      varactor=varactor, varactor_h3=np.full((vtunes.size, amplitudes.size), varactor_h3, complex),
                      array_base=1j * w_array * C_FIXED, array_bits=bits, tank_f=f, tank={0: tank_y, 1: tank_y},
                      noise={0: 1e-22, 1: 2e-22})


def c_total(code, trim, vtune):
    return 0.4e-12 + varactor_c(vtune) + C_FIXED + code * C_LSB + trim * C_TRIM


@pytest.mark.parametrize("code, trim, vtune", [(0, 0, 0.3), (15, 7, 1.5), (7, 3, 0.9), (8, 4, 0.35)])
def test_frequency_and_amplitude_of_an_ideal_tank(code, trim, vtune):
    op = tank.Model(synthetic()).solve(0, code, trim, vtune)
    assert op.f == pytest.approx(1 / (2 * math.pi * math.sqrt(L1 * c_total(code, trim, vtune))), rel=1e-5)
    assert op.amplitude == pytest.approx(A_SET, rel=1e-6)
    assert op.q == pytest.approx(2 * math.pi * op.f * c_total(code, trim, vtune) / G_TANK, rel=5e-3)


def test_more_code_trim_and_vtune_lower_the_frequency():
    m = tank.Model(synthetic())
    assert m.f(0, 8, 3, 0.9) < m.f(0, 7, 3, 0.9)
    assert m.f(0, 7, 4, 0.9) < m.f(0, 7, 3, 0.9)
    assert m.kvco(0, 7, 3) < 0
    lo, hi = m.model_edges()
    assert all(b < a for a, b in zip(lo, lo[1:])) and all(b < a for a, b in zip(hi, hi[1:]))


def test_third_harmonic_lowers_the_frequency():
    plain = tank.Model(synthetic()).f(0, 0, 0, 0.3)
    rich = tank.Model(synthetic(varactor_h3=0.5e-3)).f(0, 0, 0, 0.3)
    assert plain * (1 - 0.02) < rich < plain


def test_no_start_up_is_an_error():
    dead = synthetic(core_g=np.full(len(blk.AMPLITUDES), 1e-3))
    with pytest.raises(tank.ModelError, match="no start-up"):
        tank.Model(dead).solve(0, 7, 3, 0.9)


def test_phase_noise_estimate_follows_its_equation():
    m = tank.Model(synthetic())
    value, top = m.phase_noise(0, 3, 1e-22)
    rp = 1 / G_TANK
    s_i = 1e-22 + 4 * tank.K_BOLTZMANN * 300.15 / rp
    expected = 10 * math.log10(s_i * rp ** 2 * (top.f / (2 * top.q * 1e6)) ** 2 / top.amplitude ** 2)
    assert value == pytest.approx(expected, abs=1e-9)
    assert (top.code, top.vtune) == (0, tank.V_LO)


def test_table_rows_and_file(tmp_path):
    m = tank.Model(synthetic())
    rows = m.table(3)
    assert len(rows) == 2 * 16 * 3
    tank.write_table(rows, tmp_path / "t.csv")
    lines = (tmp_path / "t.csv").read_text().splitlines()
    assert lines[0] == "band,code,vtune_v,f_hz" and len(lines) == 97


def test_a_setting_outside_the_sweeps_fails():
    m = tank.Model(synthetic())
    with pytest.raises(tank.ModelError):
        m.solve(0, 7, 3, 1.8)
