# ------------------------------------------------------------------------------
# ladder.py    z-domain equations of the switched-capacitor ladder
# ------------------------------------------------------------------------------
"""Charge equations of the LDI leapfrog ladder, one half clock period at a time.

Every integrator samples its branches during its sampling phase and dumps them
into its integrating capacitor during the other phase.  Integrators that sample
in phi1 therefore update at the end of phi2, and those that sample in phi2
update at the end of phi1.  A branch samples the newest value of its source at
the end of the sampling phase, so a source that has just finished its transfer
is seen fresh.  With strict alternation each loop carries one period of delay.

The output is integ4, updated at the end of phi1 and held through phi2, when
the ADC takes it.  Each stage also holds a reference branch (source vref) equal
to its smallest capacitor.  It carries no signal in normal operation but is
switched, so it counts in the stage's capacitance and noise.
"""

import math
from dataclasses import dataclass, field

import numpy as np

INPUT = "vin"
REFERENCE = "vref"


@dataclass
class Branch:
    into: str
    source: str
    ratio: float
    sign: int
    switched: bool = True

    @property
    def coefficient(self):
        return self.sign * self.ratio


@dataclass
class Ladder:
    names: list
    phases: dict
    branches: list
    fclk_hz: float
    output: str = "integ4"
    extra: dict = field(default_factory=dict)

    def index(self, name):
        return self.names.index(name)

    def stage_ratios(self, name):
        return [b.ratio for b in self.branches if b.into == name]

    def with_phases(self, phases):
        return Ladder(list(self.names), dict(phases), list(self.branches), self.fclk_hz, self.output)


# ------------------------------------------------------------------------------
# Period map
# ------------------------------------------------------------------------------

def _period_map(ladder, inject=None):
    """State matrices of one clock period.

    The state is every integrator output followed by every branch's sample.
    inject names an integrator that receives a unit input in place of vin,
    for the noise transfer functions.
    """
    branches = [b for b in ladder.branches if b.source != REFERENCE]
    if inject is not None:
        branches = [b for b in branches if b.source != INPUT]
        branches.append(Branch(inject, INPUT, 1.0, 1))
    count = len(ladder.names)
    size = count + len(branches)

    def update(phase):
        matrix = np.eye(size)
        for k, b in enumerate(branches):
            stage = ladder.index(b.into)
            if ladder.phases[b.into] == phase:
                matrix[stage, count + k] += b.coefficient
        return matrix

    def sample(phase):
        matrix = np.eye(size)
        drive = np.zeros(size)
        for k, b in enumerate(branches):
            if ladder.phases[b.into] == phase:
                matrix[count + k, :] = 0.0
                if b.source == INPUT:
                    drive[count + k] = 1.0
                else:
                    matrix[count + k, ladder.index(b.source)] = 1.0
        return matrix, drive

    # end of phi2: phase-1 stages update, phase-2 stages sample
    # end of phi1: phase-2 stages update, phase-1 stages sample
    sample2, drive2 = sample(2)
    sample1, drive1 = sample(1)
    after_phi1 = sample1 @ update(2)
    a = after_phi1 @ sample2 @ update(1)
    input_phase = ladder.phases[inject] if inject is not None else 1
    b = drive1 if input_phase == 1 else after_phi1 @ drive2
    return a, b


def state_response(ladder, freqs_hz, inject=None):
    """Complex response of the whole state after each period, one row a frequency."""
    a, b = _period_map(ladder, inject)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(freqs_hz, dtype=float)) / ladder.fclk_hz)
    system = z[:, None, None] * np.eye(len(b))[None, :, :] - a[None, :, :]
    drive = b[None, :, None] * z[:, None, None]
    return np.linalg.solve(system, drive)[:, :, 0]


def node_response(ladder, freqs_hz, node=None, inject=None):
    """Complex response at one integrator output, sampled in phi2."""
    return state_response(ladder, freqs_hz, inject)[:, ladder.index(node or ladder.output)]


def gain_db(ladder, freq_hz):
    return 20 * math.log10(abs(node_response(ladder, [freq_hz])[0]))


def f3db_hz(ladder, low=1.0, high=None):
    """-3 dB frequency relative to the DC gain, by bisection."""
    high = high or ladder.fclk_hz / 2
    dc = abs(node_response(ladder, [low])[0])
    target = dc * 10 ** (-3 / 20)
    for _ in range(60):
        mid = 0.5 * (low + high)
        if abs(node_response(ladder, [mid])[0]) > target:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def poles(ladder):
    """Poles of the sampled filter: the period map's eigenvalues other than
    the branch samples' zeros, largest magnitude first."""
    a, _ = _period_map(ladder)
    values = np.linalg.eigvals(a)
    values = values[np.abs(values) > 1e-9]
    return values[np.argsort(-np.abs(values))]


def response(ladder, x, inject=None):
    """Output samples (one per period, taken in phi2) for input samples x, from rest."""
    a, b = _period_map(ladder, inject)
    state = np.zeros(len(b))
    out = []
    c = ladder.index(ladder.output)
    for value in x:
        state = a @ state + b * value
        out.append(state[c])
    return np.array(out)


def step_response(ladder, samples, inject=None, amplitude=1.0):
    """Output samples (one per period, taken in phi2) for a step at n = 0."""
    return response(ladder, [amplitude] * samples, inject)


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def butterworth_prototype(order):
    """Doubly terminated LC prototype element values, 1 ohm and 1 rad/s."""
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def _leapfrog(fclk_hz, omega, phases):
    """Unscaled LDI leapfrog of the fourth-order prototype, 0 dB at DC."""
    g = butterworth_prototype(4)
    k = [omega / fclk_hz / gi for gi in g]
    names = ["integ1", "integ2", "integ3", "integ4"]
    branches = [
        Branch("integ1", INPUT, 2 * k[0], +1),
        Branch("integ1", "integ1", k[0], -1),
        Branch("integ1", "integ2", k[0], -1),
        Branch("integ2", "integ1", k[1], +1),
        Branch("integ2", "integ3", k[1], -1),
        Branch("integ3", "integ2", k[2], +1),
        Branch("integ3", "integ4", k[2], -1),
        Branch("integ4", "integ3", k[3], +1),
        Branch("integ4", "integ4", k[3], -1),
    ]
    return Ladder(names, dict(zip(names, phases)), branches, fclk_hz)


def scale_for_swing(ladder, freqs_hz):
    """Equal peak swing: every integrator output peaks at the output's level."""
    peaks = {n: np.max(np.abs(node_response(ladder, freqs_hz, node=n))) for n in ladder.names}
    level = {n: 1.0 / peaks[n] for n in ladder.names}
    level[INPUT] = 1.0
    level[REFERENCE] = 1.0
    scaled = []
    for b in ladder.branches:
        ratio = b.ratio * level[b.into] / level[b.source]
        scaled.append(Branch(b.into, b.source, ratio, b.sign, b.switched))
    for name in ladder.names:
        smallest = min(b.ratio for b in scaled if b.into == name)
        scaled.append(Branch(name, REFERENCE, smallest, +1))
    return Ladder(ladder.names, ladder.phases, scaled, ladder.fclk_hz, ladder.output)


def synthesize(f3db_target_hz=20e3, fclk_hz=1e6, phases=(1, 2, 1, 2)):
    """Ladder whose sampled response has its -3 dB point at the target.

    The LDI mapping moves the corner slightly, so the prototype's frequency is
    trimmed by bisection until the z-domain response meets the target.
    """
    omega = 2 * math.pi * f3db_target_hz
    low, high = 0.9 * omega, 1.1 * omega
    for _ in range(50):
        mid = 0.5 * (low + high)
        if f3db_hz(_leapfrog(fclk_hz, mid, phases)) < f3db_target_hz:
            low = mid
        else:
            high = mid
    ladder = _leapfrog(fclk_hz, 0.5 * (low + high), phases)
    grid = np.linspace(10.0, 3 * f3db_target_hz, 3000)
    return scale_for_swing(ladder, grid)


def charge_step(ladder, stage, amplitude, samples, node=None):
    """Samples of one node after a single charge step into one stage.

    The step enters the stage's next transfer as if a branch had sampled
    amplitude once; the samples are taken where that node is held.
    """
    a, b = _period_map(ladder, inject=stage)
    state = a @ np.zeros(len(b)) + b * amplitude
    c = ladder.index(node or stage)
    out = []
    for _ in range(samples):
        out.append(state[c])
        state = a @ state
    return np.array(out)
