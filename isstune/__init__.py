"""Isstune: measurements on ngspice output and the production trim of the 1.1 to 1.9 GHz VCO.

measure -- period, frequency, amplitude, Kvco, spread, overlap, envelope, t90, stress
trim    -- trim code from the two band-edge readings at the current code
"""

__all__ = ["measure", "trim"]
