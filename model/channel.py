from dataclasses import dataclass

import numpy as np
from scipy import constants

BOLTZMANN = constants.k
CHARGE = constants.e


@dataclass
class Spectrum:
    """A density against frequency, read on a log grid."""
    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        lowest, highest = self.frequency[0], self.frequency[-1]
        if np.any(frequency < lowest * 0.999) or np.any(frequency > highest * 1.001):
            raise ValueError(f"spectrum known from {lowest:g} to {highest:g} Hz only")
        with np.errstate(divide="ignore"):
            logarithm = np.log(self.density)
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), logarithm))


@dataclass
class Amplifier:
    """Open-loop gain of the OTA, complex, with its input capacitance and noise density."""
    frequency: np.ndarray
    gain: np.ndarray
    cin: float
    noise: Spectrum

    def at(self, frequency):
        if np.any(frequency < self.frequency[0] * 0.999) or np.any(frequency > self.frequency[-1] * 1.001):
            raise ValueError(f"open-loop gain known from {self.frequency[0]:g} to {self.frequency[-1]:g} Hz only")
        logf = np.log(self.frequency)
        magnitude = np.interp(np.log(frequency), logf, np.log(np.abs(self.gain)))
        phase = np.interp(np.log(frequency), logf, np.unwrap(np.angle(self.gain)))
        return np.exp(magnitude + 1j * phase)


@dataclass
class Chain:
    """One pseudo-resistor chain at a tune: its I-V, and its current noise with both ends held."""
    across: np.ndarray
    current: np.ndarray
    noise: Spectrum

    def conductance(self, current=0.0):
        """Small-signal conductance where the chain carries this DC current."""
        order = np.argsort(self.across)
        across, flowing = self.across[order], self.current[order]
        if np.any(np.diff(flowing) <= 0):
            raise ValueError("chain I-V is not monotonic")
        if not flowing[0] < current < flowing[-1]:
            raise ValueError(f"{current:g} A lies outside the chain's I-V")
        point = np.interp(current, flowing, across)
        return float(np.interp(point, across, np.gradient(flowing, across)))


@dataclass
class Channel:
    """The channel as its equations: both halves, the OTA, the net input currents and their noise.

    xn carries C1 to in, C2 and the xn chain (conductance gn) to out, and the OTA's input
    capacitance. xp carries the same to inref and vref, with the xp chain (gp). The OTA drives
    out with A (v(xp) + e - v(xn)).
    """
    c1: float
    c2: float
    amplifier: Amplifier
    gn: float
    gp: float
    inputs: Spectrum           # i(xp) - i(xn), A/sqrt(Hz)
    chain_n: Spectrum
    chain_p: Spectrum
    temperature: float

    def admittances(self, frequency):
        jw = 2j * np.pi * frequency
        node = jw * (self.c1 + self.c2 + self.amplifier.cin)
        return node + self.gn, jw * self.c2 + self.gn, node + self.gp

    def gain(self, frequency):
        """v(out) / v(in): -A jw C1 / (Yn + A Y2)."""
        jw = 2j * np.pi * frequency
        xn_node, feedback, _ = self.admittances(frequency)
        open_loop = self.amplifier.at(frequency)
        return -open_loop * jw * self.c1 / (xn_node + open_loop * feedback)

    def noise_terms(self, frequency):
        """Input-referred densities, V/sqrt(Hz), of each source.

        Referred to in, the OTA's voltage noise is e Yn / (jw C1), a current into xn is
        i / (jw C1), and a current into xp is i Yn / (Yp jw C1). A drops out of all three.
        """
        jw = 2j * np.pi * frequency
        xn_node, _, xp_node = self.admittances(frequency)
        return {
            "amplifier": self.amplifier.noise.at(frequency) * np.abs(xn_node / (jw * self.c1)),
            "input currents": self.inputs.at(frequency) / np.abs(jw * self.c1),
            "xn chain": self.chain_n.at(frequency) / np.abs(jw * self.c1),
            "xp chain": self.chain_p.at(frequency) * np.abs(xn_node / (xp_node * jw * self.c1)),
        }

    def noise_density(self, frequency):
        return np.sqrt(sum(term ** 2 for term in self.noise_terms(frequency).values()))

    def integrated_noise(self, low=10.0, high=5e3, points=400):
        frequency = np.geomspace(low, high, points)
        return float(np.sqrt(np.trapezoid(self.noise_density(frequency) ** 2, frequency)))

    def band(self, low=0.01, high=1e6, points=2000):
        """Gain at 1 kHz, and the -3 dB points below and above the band peak (fL, fH)."""
        frequency = np.geomspace(low, high, points)
        decibels = 20 * np.log10(np.abs(self.gain(frequency)))
        peak = int(np.argmax(decibels))
        edge = decibels[peak] - 3
        if decibels[0] > edge or decibels[-1] > edge:
            raise ValueError("band edge outside the frequency grid")
        below, above = decibels[:peak + 1], decibels[peak:]
        fl = np.exp(np.interp(edge, below, np.log(frequency[:peak + 1])))
        fh = np.exp(np.interp(-edge, -above, np.log(frequency[peak:])))
        gain_1k = 20 * np.log10(np.abs(self.gain(np.array([1e3]))[0]))
        return float(gain_1k), float(fl), float(fh)


@dataclass
class Release:
    """The wake release into the channel at the 100 Hz tune."""
    charge_xn: float           # charge that the release puts on xn
    charge_xp: float
    pulse: float               # enable to release
    gn: float                  # chain conductances at the 100 Hz tune
    gp: float
    c1: float
    c2: float
    cin: float
    temperature: float

    def departure(self, time):
        """out less its equilibrium at these times after enable, amplifier ideal.

        xp takes Qp on C = C1 + C2 + Cin and decays through its chain with tau_p = C / gp.
        The loop holds xn on xp, so e = v(out) - v(xn) obeys C2 de/dt + gn e = (C1 + Cin) dxn/dt,
        starting from the step that both charges put across C2.
        """
        node = self.c1 + self.c2 + self.cin
        tau_n, tau_p = self.c2 / self.gn, node / self.gp
        step = self.charge_xp / node
        after = np.asarray(time) - self.pulse
        if np.any(after < 0):
            raise ValueError("departure asked before the release")
        forced = -(self.c1 + self.cin) * step / tau_p / (self.gn - self.c2 / tau_p)
        start = (self.charge_xp - self.charge_xn) / self.c2 - step
        across = (start - forced) * np.exp(-after / tau_n) + forced * np.exp(-after / tau_p)
        return step * np.exp(-after / tau_p) + across

    def sampled_sigma(self):
        """kT/C of both inputs' charges frozen at release, referred to out by (C1 + C2 + Cin)/C2."""
        node = self.c1 + self.c2 + self.cin
        return float(np.sqrt(2 * BOLTZMANN * self.temperature / node) * node / self.c2)

    def residue(self, start=1e-3, stop=6e-3, points=500):
        """Worst departure over the wake bench's window, plus three sigma of the sampled noise."""
        time = np.linspace(start, stop, points)
        return float(np.max(np.abs(self.departure(time))) + 3 * self.sampled_sigma())
