"""The SiPM microcell as the current that it drives into the held anode."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Microcell:
    """One 30 um microcell of the bench sensor (the values of benches/sipm.spice).

    Cell values after Planar CMOS analog SiPMs: design, modeling and characterization, sections II
    and III. The charge and the two time constants follow Novel single photon sensors for highly
    sensitive fluorescence detection systems, section 5.3.
    """

    c_junction: float = 232e-15   # C_d
    c_quench: float = 2.5e-15     # C_q, across R_q
    r_quench: float = 264e3       # R_q
    v_excess: float = 6.0
    r_avalanche: float = 1e3      # R_d of the avalanche branch
    i_quench: float = 49e-6       # the latch opens below 50 uA less its 1 uA hysteresis
    gain_spread: float = 0.03     # rms, cell to cell; assumed, the cited paper maps it but gives no figure

    @property
    def c_cell(self):
        return self.c_junction + self.c_quench

    @property
    def swing(self):
        """Junction swing of one avalanche, which stops short of breakdown by I_q R_d."""
        return self.v_excess - self.i_quench * self.r_avalanche

    @property
    def charge(self):
        """Q = dV (C_d + C_q)."""
        return self.swing * self.c_cell

    @property
    def recovery(self):
        """tau = R_q (C_d + C_q)."""
        return self.r_quench * self.c_cell

    def recharge(self, elapsed):
        """Fraction of the full swing that a cell has regained after elapsed seconds."""
        return 1.0 - np.exp(-np.asarray(elapsed, dtype=float) / self.recovery)


@dataclass(frozen=True)
class Array:
    """The 16 x 16 array around one fired cell, as the bench sensor wires it.

    The idle cells share the cathode with the fired one, and the cathode reaches its bias
    through the edge-contact resistance and the cathode-substrate capacitance.
    """

    cell: Microcell = Microcell()
    cells: int = 256
    c_cathode_substrate: float = 45e-15   # C_cs a cell
    r_cathode: float = 100.0

    @property
    def charge(self):
        return self.cell.charge

    @property
    def recovery(self):
        return self.cell.recovery

    @property
    def gain_spread(self):
        return self.cell.gain_spread

    def recharge(self, elapsed):
        return self.cell.recharge(elapsed)

    def anode_current(self, frequency):
        """Spectrum of the current that one avalanche drives into an anode held at ground, in A/Hz.

        The avalanche moves Q = dV (C_d + C_q) from the cathode (K) into the fired junction (J)
        within R_d (C_d + C_q). The nodal equations of J, K and the idle junctions (I) give the
        current that reaches the anode through R_q and C_q of the fired and the idle cells.
        """
        cell, idle = self.cell, self.cells - 1
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y_junction = s * cell.c_junction                                  # K to J
        y_quench = 1.0 / cell.r_quench + s * cell.c_quench                # J to anode
        y_idle_junction = idle * y_junction                               # K to I
        y_idle_quench = idle * y_quench                                   # I to anode
        y_cathode = 1.0 / self.r_cathode + s * self.cells * self.c_cathode_substrate

        nodes = np.zeros(s.shape + (3, 3), dtype=complex)                  # J, K, I
        nodes[..., 0, 0] = y_junction + y_quench
        nodes[..., 0, 1] = nodes[..., 1, 0] = -y_junction
        nodes[..., 1, 1] = y_junction + y_cathode + y_idle_junction
        nodes[..., 1, 2] = nodes[..., 2, 1] = -y_idle_junction
        nodes[..., 2, 2] = y_idle_junction + y_idle_quench
        avalanche = cell.charge / (1.0 + s * cell.r_avalanche * cell.c_cell)
        source = np.stack([avalanche, -avalanche, np.zeros_like(avalanche)], axis=-1)
        volts = np.linalg.solve(nodes, source[..., None])[..., 0]
        return volts[..., 0] * y_quench + volts[..., 2] * y_idle_quench
