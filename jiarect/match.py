"""Phasor algebra of the L-match at 915 MHz: the source side, the shunt capacitance and the input.

The source side is the 50 Ohm source, L_ext with its loss (Q 8) and the bond wire, in series.
At RFIN it is a Norton source of admittance Y_s = 1 / Z_s. The loaded RF input (the rectifier's
conductance G and every capacitance on RFIN, the pad and the bank included) is G + j omega C.

    V_RFIN = V_src / (Z_s (Y_s + G + j omega C))
    P_G    = |V_RFIN|^2 G / 2
    Gamma  = (Z_s - R_src + 1 / (G + j omega C) - R_src) / (Z_s - R_src + 1 / (G + j omega C) + R_src)

The power into G is largest where omega C cancels the source side's susceptance, whatever G:
C_best = -Im(Y_s) / omega. Near it, P_G(C) = P_best (G_s + G)^2 / ((G_s + G)^2 + (omega dC)^2),
so VOUT, which goes as the square root of P_G, falls by a(c - x)^2 over codes c of a step LSB
with a = VOUT (omega LSB)^2 / (2 (G_s + G)^2) for the settled ratio.
"""
import math

from . import bench

OMEGA = 2 * math.pi * 915e6


def source_impedance(l_ext, q=bench.L_Q, r_src=bench.SOURCE_R, l_bond=bench.L_BOND,
                     r_bond=bench.R_BOND):
    """Z_s seen from RFIN back to the source: source, L_ext with loss omega L / Q, bond wire."""
    if l_ext <= 0 or q <= 0:
        raise ValueError("L_ext and its Q must be positive")
    return complex(r_src + OMEGA * l_ext / q + r_bond, OMEGA * (l_ext + l_bond))


def best_capacitance(l_ext, **kw):
    """Shunt capacitance at RFIN that cancels the source side's susceptance, F."""
    ys = 1 / source_impedance(l_ext, **kw)
    return -ys.imag / OMEGA


def source_conductance(l_ext, **kw):
    return (1 / source_impedance(l_ext, **kw)).real


def rfin_voltage(l_ext, g, c, v_src=bench.SOURCE_PEAK, **kw):
    """Peak voltage phasor at RFIN for a loaded input G + j omega C."""
    if g < 0 or c < 0:
        raise ValueError("the input's conductance and capacitance must not be negative")
    zs = source_impedance(l_ext, **kw)
    return v_src / (zs * (1 / zs + g + 1j * OMEGA * c))


def power_into(l_ext, g, c, **kw):
    """Power into the input's conductance, W."""
    return abs(rfin_voltage(l_ext, g, c, **kw)) ** 2 * g / 2


def reflection_db(l_ext, g, c, r_src=bench.SOURCE_R, **kw):
    """Reflection at the source's port (behind its 50 Ohm), dB."""
    zs = source_impedance(l_ext, r_src=r_src, **kw)
    z_port = zs - r_src + 1 / (g + 1j * OMEGA * c)
    gamma = (z_port - r_src) / (z_port + r_src)
    return 20 * math.log10(max(abs(gamma), 1e-12))


def curvature_factor(l_ext, g, lsb, **kw):
    """(omega LSB)^2 / (2 (G_s + G)^2): the relative fall of VOUT a code squared off the best."""
    gs = source_conductance(l_ext, **kw)
    return (OMEGA * lsb) ** 2 / (2 * (gs + g) ** 2)
