# ------------------------------------------------------------------------------
# model.py   frequency, amplitude, Kvco and phase noise from blocks
# ------------------------------------------------------------------------------
"""The tank at one corner, from the block simulations of that corner (isstune.blocks).

Every block on the tank is a differential admittance at the fundamental. The oscillator runs
where the sum is zero:

    Y(f, A) = Y_tank(f) + Y_active(A) + Y_varactor(vtune, A) + Y_array(code, trim) = 0

Y_tank holds L1, the L2 branch with its DC blocks and band switch (dispersive, and in the
low band the off branch) and the wiring, from .ac at every f. Re Y = 0 sets the amplitude A
(differential peak). The frequency is where the fundamental's reactive power balances the
third harmonic's (Groszkowski):

    Im Y(f, A) + 3 B_lin(3f) |V3 / A|^2 = 0,    V3 = -I3(A) / Y_lin(3f)

with I3 the third-harmonic current of the core and varactor under the sine drive and Y_lin the
tank with every block taken at its fundamental C. Without the harmonic term the model reads
0.6% to 1.3% high at the corners, most where the varactor's swing is largest.

The phase noise of every path adds, in power, the core's white term and the frequency noise
S_f of each other source, L(OFFSET) = S_f / (2 OFFSET^2): the tail's current through the
tank directly and through its common mode at the varactor's gates, the tank's own common
mode, the gate feeds, vb and the vtune source, each through the local Kvco."""

from __future__ import annotations

import dataclasses
import functools
import math
from pathlib import Path

import numpy as np

from isstune import blocks as blk

K_BOLTZMANN = 1.380649e-23
V_LO, V_HI = 0.3, 1.5           # V, tuning range
V_MID = 0.9                     # V, vtune at which the band-select table is read
V_CAL = 1.10                    # V, vtune of equal reach up and down in the typical model, 50 mV steps
OFFSET = 1e6                    # Hz, phase-noise offset
F_LIMITS = (0.85e9, 2.35e9)     # Hz, where a root is sought; 3 x 2.35 GHz lies in the tank's sweep
CODES = range(16)
BANDS = (0, 1)


class ModelError(ValueError):
    """A setting that the model cannot solve."""


def dbc(s_f):
    """L(OFFSET) in dBc/Hz of a one-sided frequency-noise density S_f, Hz^2/Hz; -inf for none."""
    return 10 * math.log10(s_f / (2 * OFFSET ** 2)) if s_f > 0 else -math.inf


def tail_sensitivity(df_di, df_dcm, dcm_di):
    """df/dI_tail of the tail's two paths added in amplitude with their signs: the current
    itself, and the tank's common mode that it moves (the varactor's gates follow it)."""
    return df_di + df_dcm * dcm_di


@dataclasses.dataclass(frozen=True)
class Term:
    """One path of the phase noise: a source's noise density, the frequency's sensitivity to
    it (complex when the path turns the phase at OFFSET) and the count of independent,
    equal sources (the two gate feeds)."""

    source: str
    density: float          # A/sqrt(Hz) or V/sqrt(Hz), one-sided
    unit: str               # "A" or "V"
    sensitivity: complex    # Hz per unit
    count: int = 1

    @property
    def s_f(self):
        return self.count * self.density ** 2 * abs(self.sensitivity) ** 2

    @property
    def dbc(self):
        return dbc(self.s_f)


@dataclasses.dataclass(frozen=True)
class NoisePoint:
    """Every path's term at one setting, with the tail's two paths apart."""

    label: str              # "top" (vtune 0.3 V) or "kvco" (the vtune of largest local Kvco)
    op: "Operating"
    kvco: float             # Hz/V, local
    terms: tuple
    df_di: float            # Hz/A, the tail's current through the tank at the setting
    dcm_di: float           # V/A, the tank's common mode against the tail's current
    i_tail: float           # A
    cm_to_gate: complex     # gate mean per volt of tank common mode at OFFSET

    @property
    def total_dbc(self):
        return dbc(sum(term.s_f for term in self.terms))


def worse(points):
    """The point of the larger total phase noise; the first of equals."""
    return max(points, key=lambda point: point.total_dbc)


@dataclasses.dataclass(frozen=True)
class Operating:
    """One solved setting."""

    band: int
    code: int
    trim: int
    vtune: float
    f: float          # Hz
    amplitude: float  # V, differential peak
    g_loss: float     # S, every positive conductance on the tank at f (all but the core)
    q: float          # loaded Q of the tank at f: (w / 2) dB/dw / G_loss


def _interp_amplitude(values, amplitudes, a):
    """Linear in amplitude, held at the grid's ends."""
    return np.interp(a, amplitudes, values.real) + 1j * np.interp(a, amplitudes, values.imag)


class Model:
    """f, A and Q of every setting at the corner of `blocks`."""

    def __init__(self, blocks: blk.Blocks, states=None):
        self.b = blocks
        self.states = states    # {band: [(iref scale, A, f)]} -> {band: [(I_tail, Vcm)]}, from the blocks
        self.w_drive = 2 * math.pi * blk.F_DRIVE

    # ---- admittances ----
    def y_tank(self, band, f):
        t = self.b.tank_f
        if not t[0] <= f <= t[-1]:
            raise ModelError(f"{f:.4g} Hz lies outside the tank's sweep")
        y = self.b.tank[band]
        return np.interp(f, t, y.real) + 1j * np.interp(f, t, y.imag)

    def y_array(self, code, trim, f):
        """The array's Y at f, interpolated between its .ac points as C = B / w and G."""
        bits = {f"b{k}": (code >> k) & 1 for k in range(4)} | {f"t{k}": (trim >> k) & 1 for k in range(3)}
        y = self.b.array_base + sum(self.b.array_bits[bit] * on for bit, on in bits.items())
        w = 2 * math.pi * np.array(blk.F_ARRAY)
        c = np.interp(f, blk.F_ARRAY, y.imag / w)
        g = np.interp(f, blk.F_ARRAY, y.real)
        return complex(g, 2 * math.pi * f * c)

    def y_varactor(self, vtune, a, f):
        """The varactor's Y at f: C from the drive at F_DRIVE, its channel loss as f^2."""
        y = self._varactor_drive(vtune, a)
        return complex(y.real * (f / blk.F_DRIVE) ** 2, y.imag * f / blk.F_DRIVE)

    def _varactor_drive(self, vtune, a):
        row = np.array([_interp_amplitude(r, self.b.amplitudes, a) for r in self.b.varactor])
        v = self.b.vtunes
        if not v[0] - 1e-9 <= vtune <= v[-1] + 1e-9:
            raise ModelError(f"vtune {vtune} V lies outside the varactor's sweep")
        return np.interp(vtune, v, row.real) + 1j * np.interp(vtune, v, row.imag)

    def y_active(self, band, a, f):
        """Core, tail and buffer at f: G and B linear in f through the two drive frequencies."""
        f1, f2 = blk.F_ACTIVE[band]
        y1, y2 = (_interp_amplitude(row, self.b.amplitudes, a) for row in self.b.active[band])
        return y1 + (y2 - y1) * (f - f1) / (f2 - f1)

    def harmonic(self, band, code, trim, vtune, f, a):
        """(|V3 / A|, B_lin(3f)): the third harmonic's share of the tank voltage and the tank's
        susceptance at 3f."""
        j = np.interp(vtune, self.b.vtunes, np.arange(len(self.b.vtunes)))
        lo, hi = int(np.floor(j)), int(np.ceil(j))
        rows = self.b.varactor_h3
        i3_var = _interp_amplitude(rows[lo], self.b.amplitudes, a) * (1 - (j - lo)) \
            + _interp_amplitude(rows[hi], self.b.amplitudes, a) * (j - lo)
        f1, f2 = blk.F_ACTIVE[band]
        i3_1, i3_2 = (_interp_amplitude(row, self.b.amplitudes, a) for row in self.b.active_h3[band])
        i3 = i3_var + i3_1 + (i3_2 - i3_1) * (f - f1) / (f2 - f1)
        w = 2 * math.pi * f
        c_fundamental = (self.y_active(band, a, f).imag + self.y_varactor(vtune, a, f).imag) / w
        y3 = self.y_tank(band, 3 * f) + self.y_array(code, trim, 3 * f) + 1j * 3 * w * c_fundamental
        return abs(i3 / y3) / a, y3.imag

    def y_total(self, band, code, trim, vtune, f, a):
        return (self.y_tank(band, f) + self.y_active(band, a, f) + self.y_varactor(vtune, a, f)
                + self.y_array(code, trim, f))

    # ---- solution ----
    def _frequency(self, band, code, trim, vtune, a, reactive=0.0):
        """Im Y(f) + reactive = 0 at amplitude a, by bisection: Im Y rises with f across the band."""
        lo, hi = F_LIMITS
        b_lo = self.y_total(band, code, trim, vtune, lo, a).imag + reactive
        b_hi = self.y_total(band, code, trim, vtune, hi, a).imag + reactive
        if not b_lo < 0 < b_hi:
            raise ModelError(f"no resonance between {lo:.3g} and {hi:.3g} Hz")
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.y_total(band, code, trim, vtune, mid, a).imag + reactive < 0:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def _amplitude(self, band, code, trim, vtune, f):
        """Re Y(A) = 0 at frequency f: the core's negative conductance weakens as A grows."""
        grid = self.b.amplitudes
        g = np.array([self.y_total(band, code, trim, vtune, f, a).real for a in grid])
        if g[0] >= 0:
            raise ModelError(f"no start-up: net conductance {g[0]:.4g} S at {grid[0]} V")
        if g[-1] < 0:
            raise ModelError(f"amplitude beyond the drive grid ({grid[-1]} V)")
        k = int(np.flatnonzero(g >= 0)[0])
        return grid[k - 1] + (grid[k] - grid[k - 1]) * -g[k - 1] / (g[k] - g[k - 1])

    def solve(self, band, code, trim, vtune) -> Operating:
        a, f, reactive = 1.0, None, 0.0
        for _ in range(30):
            f_new = self._frequency(band, code, trim, vtune, a, reactive)
            a_new = self._amplitude(band, code, trim, vtune, f_new)
            done = f is not None and abs(f_new - f) < 1.0 and abs(a_new - a) < 1e-5
            f, a = f_new, a_new
            h3, b3 = self.harmonic(band, code, trim, vtune, f, a)
            reactive = 3 * b3 * h3 ** 2
            if done:
                break
        else:
            raise ModelError(f"band {band} code {code} trim {trim} vtune {vtune}: no convergence")
        g_loss = self.y_total(band, code, trim, vtune, f, a).real - self.y_active(band, a, f).real
        df = f * 1e-4
        db = (self.y_total(band, code, trim, vtune, f + df, a).imag
              - self.y_total(band, code, trim, vtune, f - df, a).imag) / (2 * df)
        q = f * db / (2 * g_loss)
        return Operating(band, code, trim, vtune, f, a, g_loss, q)

    def f(self, band, code, trim, vtune):
        return self.solve(band, code, trim, vtune).f

    # ---- figures ----
    def kvco(self, band, code, trim):
        """Average Kvco over the tuning range, Hz/V (negative)."""
        return (self.f(band, code, trim, V_HI) - self.f(band, code, trim, V_LO)) / (V_HI - V_LO)

    def _core(self, band, trim, noise_density, vtune):
        """(S_i, the solved setting, Rp) of the core's white term at code 0 and vtune."""
        op = self.solve(band, 0, trim, vtune)
        rp = 1 / op.g_loss
        temp = 27.0 if self.b.temp is None else self.b.temp
        return noise_density + 4 * K_BOLTZMANN * (temp + 273.15) / rp, op, rp

    def phase_noise(self, band, trim, noise_density, vtune=V_LO):
        """Estimate of L(1 MHz) at code 0 and vtune of a band (its top at 0.3 V), dBc/Hz:
        L = 10 log10(S_i Rp^2 (f0 / (2 Q df))^2 / A^2), with S_i the core's differential
        noise current density at its operating point plus the tank loss's 4 k T / Rp."""
        s_i, top, rp = self._core(band, trim, noise_density, vtune)
        return 10 * math.log10(s_i * rp ** 2 * (top.f / (2 * top.q * OFFSET)) ** 2 / top.amplitude ** 2), top

    def core_term(self, band, trim, vtune=V_LO):
        """The core's white term of phase_noise as a Term: S_i through the equivalent
        sensitivity Rp f0 / (sqrt(2) Q A), which gives the same L."""
        s_i, op, rp = self._core(band, trim, self.b.noise[band], vtune)
        return Term("core", math.sqrt(s_i), "A", rp * op.f / (math.sqrt(2) * op.q * op.amplitude)), op

    # ---- every path of the phase noise ----
    def local_kvco(self, band, code, trim):
        """(vtunes, f, local Kvco) of a setting on the varactor's vtune grid: Kvco by central
        differences inside the grid and one-sided at its ends, Hz/V."""
        v = self.b.vtunes
        f = np.array([self.f(band, code, trim, x) for x in v])
        return v, f, np.gradient(f, v, edge_order=1)

    def _paths(self):
        if self.b.paths is None:
            raise ModelError("the blocks were simulated without the noise paths")
        return self.b.paths

    def moved(self, band):
        """The model with the band's active blocks at iref moved up by TAIL_STEP. The change
        of Y, taken at the moved deck's amplitudes and frequency, spreads over the grid linear
        in A as A dY (dI3 as itself) and held beyond its ends; its susceptance scales with f
        to each drive frequency."""
        step = self._paths().step[band]
        grid = self.b.amplitudes
        index = [int(np.flatnonzero(np.isclose(grid, a))[0]) for a in step.amplitudes]
        row = list(blk.F_ACTIVE[band]).index(step.f)

        def spread(change, weight):
            a = step.amplitudes
            return (np.interp(grid, a, (a ** weight * change).real)
                    + 1j * np.interp(grid, a, (a ** weight * change).imag)) / grid ** weight

        dy = spread(step.y - self.b.active[band][row, index], 1)
        dh3 = spread(step.h3 - self.b.active_h3[band][row, index], 0)
        scale = (np.array(blk.F_ACTIVE[band]) / step.f)[:, None]
        y = self.b.active[band] + dy.real + 1j * dy.imag * scale
        h3 = self.b.active_h3[band] + dh3
        return Model(dataclasses.replace(self.b, active={**self.b.active, band: y},
                                         active_h3={**self.b.active_h3, band: h3}), self.states)

    def moved_solutions(self, band, trim, vtune):
        """Code 0 at vtune solved as it is and with iref moved up: two Operating."""
        return [self.solve(band, 0, trim, vtune), self.moved(band).solve(band, 0, trim, vtune)]

    def noise_point(self, band, trim, vtune, kvco, label, moved, means):
        """Every path's term at code 0 and vtune, kvco the local Kvco there (Hz/V). moved are
        the setting solved as it is and with iref moved up, means their (tail current, common
        mode) from the blocks. A common move of both gates against vtune moves f by -Kvco a
        volt, one gate's by half of it."""
        paths = self._paths()
        core, op = self.core_term(band, trim, vtune)
        (base, up), ((i_base, cm_base), (i_up, cm_up)) = moved, means
        if not i_up > i_base:
            raise ModelError(f"band {band}: the tail's current does not rise with iref ({i_base:.4g}, {i_up:.4g} A)")
        df_di, dcm_di = (up.f - base.f) / (i_up - i_base), (cm_up - cm_base) / (i_up - i_base)
        v = paths.vtunes

        def at(values):
            return complex(np.interp(vtune, v, np.real(values)), np.interp(vtune, v, np.imag(values)))

        cm_to_gate = at(paths.cm_to_gate[band])
        df_dcm = -kvco * cm_to_gate
        gate_diff, gate_mean = at(paths.gate_diff[band]).real, at(paths.gate_mean[band]).real
        # The feeds are independent: v(gp, gn) holds both, and each adds a quarter of its own
        # to the gates' mean; vb moves both gates together and is the rest of the mean.
        feed = gate_diff / 2
        vb = max(gate_mean - gate_diff / 4, 0.0)
        terms = (core,
                 Term("tail", math.sqrt(paths.tail[band]), "A", tail_sensitivity(df_di, df_dcm, dcm_di)),
                 Term("tank_cm", math.sqrt(paths.cm[band]), "V", df_dcm),
                 Term("gate_feed", math.sqrt(feed), "V", -kvco / 2, count=2),
                 Term("vb", math.sqrt(vb), "V", -kvco),
                 Term("vtune", math.sqrt(at(paths.vtune_node[band]).real), "V", kvco))
        return NoisePoint(label, op, kvco, terms, df_di, dcm_di, i_base, cm_to_gate)

    def total_phase_noise(self, trim):
        """{band: (the worse L(1 MHz) of every path, its two points)}: each band's top (code
        0, vtune 0.3 V) and code 0 at the grid vtune of largest local Kvco. The two solutions
        of each of the four points go to the blocks in one call of self.states."""
        if self.states is None:
            raise ModelError("the model has no block simulations of solved states")
        plan = {}
        for band in BANDS:
            v, _, kvco = self.local_kvco(band, 0, trim)
            k = int(np.argmax(np.abs(kvco)))
            plan[band] = [(label, vtune, slope, self.moved_solutions(band, trim, vtune)) for label, vtune, slope in
                          (("top", V_LO, float(np.interp(V_LO, v, kvco))), ("kvco", float(v[k]), float(kvco[k])))]
        scales = (1.0, 1 + blk.TAIL_STEP)
        states = {band: [(scale, op.amplitude, op.f) for *_, moved in points for scale, op in zip(scales, moved)]
                  for band, points in plan.items()}
        means = self.states(states)
        found = {}
        for band, points in plan.items():
            found[band] = [self.noise_point(band, trim, vtune, slope, label, moved, means[band][2 * n:2 * n + 2])
                           for n, (label, vtune, slope, moved) in enumerate(points)]
        return {band: (worse(points).total_dbc, points) for band, points in found.items()}

    # ---- the macro's figures at one trim code ----
    def edges(self, trim):
        """The two coverage edges: low band code 15 at 1.5 V and high band code 0 at 0.3 V."""
        return self.f(0, 15, trim, V_HI), self.f(1, 0, trim, V_LO)

    def model_edges(self):
        """Both edges at every trim code, for the trim procedure."""
        found = [self.edges(t) for t in range(trim_codes())]
        return tuple(lo for lo, _ in found), tuple(hi for _, hi in found)

    def ranges(self, trim):
        """{band: {code: (f at 1.5 V, f at 0.3 V)}} of every code."""
        return {band: {c: (self.f(band, c, trim, V_HI), self.f(band, c, trim, V_LO)) for c in CODES}
                for band in BANDS}

    def table(self, trim, vtunes=(V_LO, V_MID, V_HI)):
        """Rows (band, code, vtune, f) of every setting, the band-select bench's table."""
        return [(band, c, v, self.f(band, c, trim, v)) for band in BANDS for c in CODES for v in vtunes]


def trim_codes():
    from isstune import trim as trim_procedure
    return trim_procedure.CODE_MAX - trim_procedure.CODE_MIN + 1


def write_table(rows, path):
    """The model's table as CSV: band,code,vtune_v,f_hz."""
    lines = ["band,code,vtune_v,f_hz"] + [f"{b},{c},{v:g},{f:.1f}" for b, c, v, f in rows]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def build(header, netlist, folder, vdd, temp, corner_temp=None, vtunes=blk.VTUNES, paths=False) -> Model:
    """The model of one corner from its own block simulations, run in folder. temp None keeps
    the header's temperature, which corner_temp then names for the noise estimate; vtunes are
    the varactor's drive points, which bound the settings the model can solve; paths adds the
    simulations of every noise path."""
    blocks = blk.simulate(header, netlist, folder, vdd, temp, vtunes, paths)
    if temp is None:
        blocks.temp = corner_temp
    states = functools.partial(blk.simulate_states, header, netlist, Path(folder) / "states", vdd, temp)
    return Model(blocks, states if paths else None)
