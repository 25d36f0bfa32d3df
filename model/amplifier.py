import math

import numpy as np

from measure.twotone import tone_amplitude
from model.network import BOLTZMANN, Network

REFERENCE_KELVIN = 290.0


class AmplifierError(ValueError):
    pass


def grid_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise AmplifierError(f"{target / 1e9:.4g} GHz is not on the model's grid")
    return index


# one side of the amplifier: the vg node and the drain termination's centre tap are virtual
# grounds for the differential signal, so a side with its terminations to ground gives every
# differential figure
class Amplifier:

    def __init__(self, frequency, lines, cells, gate_termination, drain_termination, kelvin):
        self.frequency = np.asarray(frequency, dtype=float)
        self.lines = lines
        self.cells = list(cells)
        self.kelvin = kelvin
        if not self.cells:
            raise AmplifierError("an amplifier needs at least one cell")
        for cell in self.cells:
            if cell.gate.shape != self.frequency.shape or cell.drain.shape != self.frequency.shape:
                raise AmplifierError("cell admittances are not on the model's grid")
        self.gate_termination = np.broadcast_to(np.asarray(gate_termination, dtype=complex), self.frequency.shape)
        self.drain_termination = np.broadcast_to(np.asarray(drain_termination, dtype=complex), self.frequency.shape)

        self.gate_driven = self._gate_line(with_source=True)
        self.gate_open = self._gate_line(with_source=False)
        self.drain = self._drain_line()

    # ladders
    def _spiral(self, network, a, b, henries):
        lines = self.lines
        network.coil(a, b, henries, lines.coil_ohms(henries))
        network.series_rc(a, "0", lines.substrate_ohms, lines.substrate_farads)
        network.series_rc(b, "0", lines.substrate_ohms, lines.substrate_farads)

    def _ladder(self, network, start, taps, end, section):
        nodes = [start] + taps + [end]
        for position, (a, b) in enumerate(zip(nodes, nodes[1:])):
            half = position == 0 or position == len(nodes) - 2
            self._spiral(network, a, b, section / 2 if half else section)

    def gate_node(self, k):
        return f"g{k}" if self.lines.gate_ohms > 0 else f"t{k}"

    def _gate_line(self, with_source):
        lines = self.lines
        network = Network(self.frequency)
        if with_source:
            # source resistance, noiseless: it is the noise figure's reference
            network.resistor("source", "0", lines.port_ohms, noisy=False)
        network.capacitor("source", "in", lines.input_block)
        taps = [f"t{k}" for k in range(1, len(self.cells) + 1)]
        self._ladder(network, "in", taps, "end", lines.gate_section)
        network.add("end", "0", 1.0 / self.gate_termination, noisy=True)
        for k, cell in enumerate(self.cells, start=1):
            network.capacitor(f"t{k}", "0", lines.gate_wire)
            if lines.gate_ohms > 0:
                network.resistor(f"t{k}", f"g{k}", lines.gate_ohms)
            network.add(self.gate_node(k), "0", cell.gate, noisy=False)
        return network

    def _drain_line(self):
        lines = self.lines
        network = Network(self.frequency)
        network.add("back", "0", 1.0 / self.drain_termination, noisy=True)
        taps = [f"d{k}" for k in range(1, len(self.cells) + 1)]
        self._ladder(network, "back", taps, "out", lines.drain_section)
        for k, cell in enumerate(self.cells, start=1):
            network.capacitor(f"d{k}", "0", lines.drain_wire)
            network.add(f"d{k}", "0", cell.drain, noisy=False)
        network.coil("out", "0", lines.choke_henries, lines.choke_ohms)
        network.capacitor("out", "load", lines.output_block)
        # the load is noiseless, as in the noise bench
        network.resistor("load", "0", lines.port_ohms, noisy=False)
        return network

    # transfers a side
    # v_gate,k / E for a source EMF E behind the port, (cells, grid)
    def gate_transfer(self):
        norton = 1.0 / self.lines.port_ohms
        return np.array([norton * self.gate_driven.transimpedance(self.gate_node(k), "source")
                         for k in range(1, len(self.cells) + 1)])

    # v_load / i_k for a current i_k into drain tap k, (cells, grid)
    def drain_transimpedance(self):
        return np.array([self.drain.transimpedance("load", f"d{k}")
                         for k in range(1, len(self.cells) + 1)])

    def voltage_gain(self):
        # a drain current g_m v_gate leaves the drain tap
        a = self.gate_transfer()
        z = self.drain_transimpedance()
        gm = np.array([cell.gm for cell in self.cells])[:, None]
        return np.sum(z * (-gm) * a, axis=0)

    # figures
    def gain_db(self):
        # S21 = 2 v_load / E between equal ports
        return 20.0 * np.log10(np.abs(2.0 * self.voltage_gain()))

    def s11_db(self):
        z_in = self.gate_open.transimpedance("source", "source")
        port = self.lines.port_ohms
        return 20.0 * np.log10(np.abs((z_in - port) / (z_in + port)))

    # against the source at 290 K, as the noise bench
    def noise_figure_db(self, index):
        lines = self.lines
        z = self.drain_transimpedance()[:, index]
        gm = np.array([cell.gm for cell in self.cells])
        gates = [self.gate_node(k) for k in range(1, len(self.cells) + 1)]

        # a side's noise at the load, A^2/Hz through V/A
        added = 0.0
        for a, b, density in self.gate_driven.thermal_sources(self.kelvin):
            to_gates = np.array([self.gate_driven.branch_transimpedance(gate, a, b)[index] for gate in gates])
            added += abs(np.sum(z * (-gm) * to_gates)) ** 2 * density[index]
        for a, b, density in self.drain.thermal_sources(self.kelvin):
            added += abs(self.drain.branch_transimpedance("load", a, b)[index]) ** 2 * density[index]
        # a cell's differential current i_p - i_n reaches the output as z_k (i_p - i_n), so a side
        # carries half its density
        for k, cell in enumerate(self.cells):
            added += abs(z[k]) ** 2 * cell.noise / 2.0

        source = abs(self.voltage_gain()[index]) ** 2 * 4.0 * BOLTZMANN * REFERENCE_KELVIN * lines.port_ohms
        return 10.0 * math.log10(1.0 + added / source)

    # output amplitudes a side of two tones at grid points index_1 < index_2, and of their IM3,
    # from each cell's kernels at this tone pair, (lower, upper) a cell, or from its DC transfer
    def two_tone(self, index_1, index_2, tone_dbm, kernels=None):
        spacing = index_2 - index_1
        lower, upper = index_1 - spacing, index_2 + spacing
        if lower < 0 or upper >= self.frequency.size:
            raise AmplifierError("an IM3 product falls off the model's grid")
        if kernels is not None and len(kernels) != len(self.cells):
            raise AmplifierError(f"{len(kernels)} kernel pairs for {len(self.cells)} cells")
        emf = tone_amplitude(tone_dbm)
        a = self.gate_transfer()
        z = self.drain_transimpedance()

        # differential gate phasors of each cell, u = 2 v_gate
        u1 = 2.0 * emf * a[:, index_1]
        u2 = 2.0 * emf * a[:, index_2]

        if kernels is None:
            kernels = [(cell.dc_kernel, cell.dc_kernel) for cell in self.cells]

        # a side's drain current is half the differential one, leaving the tap
        fundamental_1 = sum(z[k, index_1] * (-cell.gm * u1[k] / 2) * low.compression(u1[k], u2[k])
                            for k, (cell, (low, _)) in enumerate(zip(self.cells, kernels)))
        fundamental_2 = sum(z[k, index_2] * (-cell.gm * u2[k] / 2) * high.compression(u2[k], u1[k])
                            for k, (cell, (_, high)) in enumerate(zip(self.cells, kernels)))
        products = [(low.im3(u1[k], u2[k]), high.im3(u2[k], u1[k])) for k, (low, high) in enumerate(kernels)]
        im3_lower = sum(z[k, lower] * (-products[k][0] / 2) for k in range(len(self.cells)))
        im3_upper = sum(z[k, upper] * (-products[k][1] / 2) for k in range(len(self.cells)))
        return {
            "fundamental": 0.5 * (abs(fundamental_1) + abs(fundamental_2)),
            "im3": max(abs(im3_lower), abs(im3_upper)),
            "peak_swing": np.abs(u1) + np.abs(u2),
        }

    # largest two-tone peak of each cell's differential gate voltage over the tone pairs
    def tone_swing(self, indices, tone_dbm):
        emf = tone_amplitude(tone_dbm)
        a = np.abs(self.gate_transfer())
        return np.max([2.0 * emf * (a[:, i] + a[:, j]) for i, j in indices], axis=0)
