"""Linear phase model of the locked loop from its fitted pump, filter and oscillator.

The pump and filter map onto the perfect second-order loop of Lindsey, Synchronization Systems in
Communication and Control, section 4-3, with the shunt capacitance C2 adding a pole:

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    G(s) = g Icp Kvco Z(s) / (N s) x exp(-s / (2 fref))

Icp / 2 pi amperes flow per radian of phase error and the oscillator turns volts into 2 pi Kvco / s
radians (Kvco in Hz/V), so the 2 pi cancel. The pump's sampling at the reference is taken as a delay
of half a reference period.
"""

import dataclasses
import math

import numpy as np

N = 32
SWEEP = np.logspace(4, 9, 20001)


class LoopError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    kvco: float         # Hz/V at the lock level, step response included
    icp: float          # A, mean of the up and down currents at the code and trim
    gain: float         # delivered charge over Icp t, small-signal
    r: float            # ohm
    c1: float           # F
    c2: float           # F, every other load on vctrl
    fref: float         # Hz
    n: int = N

    def __post_init__(self):
        for name in ("kvco", "icp", "gain", "r", "c1", "fref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} = {value} is not a positive number")
        if not (math.isfinite(self.c2) and self.c2 >= 0):
            raise LoopError(f"c2 = {self.c2} is not a capacitance")
        if self.n <= 0:
            raise LoopError(f"n = {self.n} is not a division ratio")

    @property
    def tau2(self):
        return self.r * self.c1

    @property
    def ratio(self):
        """r = K tau2^2 / tau1 of the perfect second-order loop."""
        return self.gain * self.icp * self.kvco * self.r * self.tau2 / self.n * self.c1 / (self.c1 + self.c2)

    @property
    def noise_bandwidth(self):
        """W_L = (1 + r) / (2 tau2), two-sided, Hz."""
        return (1 + self.ratio) / (2 * self.tau2)


def filter_impedance(loop, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    c_total = loop.c1 + loop.c2
    return (1 + s * loop.tau2) / (s * c_total * (1 + s * loop.tau2 * loop.c2 / c_total))


def open_loop(loop, freq, sampled=True):
    """G(j 2 pi f): feedback phase over phase error."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = loop.gain * loop.icp * loop.kvco * filter_impedance(loop, freq) / (loop.n * s)
    if sampled:
        gain = gain * np.exp(-s / (2 * loop.fref))
    return gain


def closed_loop(loop, freq, sampled=True):
    """G / (1 + G): output phase over N times the reference phase."""
    gain = open_loop(loop, freq, sampled)
    return gain / (1 + gain)


def response(loop, sampled=True, freq=SWEEP):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed loop's phase transfer."""
    magnitude = np.abs(closed_loop(loop, freq, sampled))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise LoopError("the closed loop does not fall through -3 dB inside the sweep")
    upper = below[0]
    lower = upper - 1
    # Log-frequency interpolation between the two sweep points around -3 dB
    level = 20 * np.log10(magnitude[[lower, upper]])
    fraction = (-10 * math.log10(2) - level[0]) / (level[1] - level[0])
    bandwidth = freq[lower] * (freq[upper] / freq[lower]) ** fraction
    return float(bandwidth), float(20 * np.log10(magnitude.max()))
