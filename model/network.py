import numpy as np

BOLTZMANN = 1.380649e-23
GROUND = "0"


class NetworkError(ValueError):
    pass


# nodal admittance matrix of two-terminal branches over a frequency grid
class Network:
    def __init__(self, frequency):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if self.frequency.ndim != 1 or np.any(self.frequency <= 0):
            raise NetworkError("frequencies must be a positive 1-d grid")
        self.omega = 2.0 * np.pi * self.frequency
        self.nodes = {}
        self.branches = []
        self._impedance = None

    def index(self, node):
        if node == GROUND:
            return None
        if node not in self.nodes:
            self.nodes[node] = len(self.nodes)
            self._impedance = None
        return self.nodes[node]

    def add(self, a, b, admittance, noisy):
        admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), self.frequency.shape)
        if not np.all(np.isfinite(admittance)):
            raise NetworkError(f"branch {a}-{b} has a non-finite admittance")
        self.branches.append((self.index(a), self.index(b), admittance.copy(), noisy))
        self._impedance = None

    def resistor(self, a, b, ohms, noisy=True):
        if ohms <= 0:
            raise NetworkError(f"resistor {a}-{b} of {ohms} ohm")
        self.add(a, b, 1.0 / ohms, noisy)

    def capacitor(self, a, b, farads):
        if farads > 0:
            self.add(a, b, 1j * self.omega * farads, noisy=False)

    def coil(self, a, b, henries, ohms):
        # series inductance and loss resistance
        self.add(a, b, 1.0 / (1j * self.omega * henries + ohms), noisy=ohms > 0)

    def series_rc(self, a, b, ohms, farads):
        if farads > 0:
            self.add(a, b, 1.0 / (ohms + 1.0 / (1j * self.omega * farads)), noisy=ohms > 0)

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros((self.frequency.size, size, size), dtype=complex)
        for a, b, admittance, _ in self.branches:
            if a is not None:
                y[:, a, a] += admittance
            if b is not None:
                y[:, b, b] += admittance
            if a is not None and b is not None:
                y[:, a, b] -= admittance
                y[:, b, a] -= admittance
        return y

    def impedance(self):
        # Z = Y^-1, so Z[:, m, n] is the voltage at m for 1 A injected into n
        if self._impedance is None:
            self._impedance = np.linalg.inv(self.matrix())
        return self._impedance

    def transimpedance(self, output, node):
        z = self.impedance()
        return z[:, self.nodes[output], self.nodes[node]]

    def branch_transimpedance(self, output, a, b):
        # voltage at output for 1 A driven from b through the branch into a
        z = self.impedance()
        row = self.nodes[output]
        result = np.zeros(self.frequency.size, dtype=complex)
        if a is not None:
            result += z[:, row, a]
        if b is not None:
            result -= z[:, row, b]
        return result

    def thermal_sources(self, kelvin):
        # each lossy branch's Nyquist current, 4 k T Re(Y) in A^2/Hz
        for a, b, admittance, noisy in self.branches:
            if noisy:
                yield a, b, 4.0 * BOLTZMANN * kelvin * admittance.real
