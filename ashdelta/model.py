# ----------------------------------------------------------------------------
# model.py  cycle-by-cycle behavioural model of the modulator
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 5.12e6
OSR = 64
BAND = FS / (2 * OSR)
REFERENCE = 1.6          # VREFP - VREFN, differential full scale
PHASE = 91e-9            # phi2 width, as the settle bench drives it
JITTER = 10e-12          # rms, the clock source's budget
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "wake_seq.sv"


@dataclass(frozen=True)
class Terms:
    """Each non-ideal term, switched on or off."""
    ktc: bool = True
    ota_noise: bool = True
    gain: bool = True
    settling: bool = True
    comparator: bool = True
    jitter: bool = True

    def without(self, name):
        return replace(self, **{name: False})


NAMES = ["ktc", "ota_noise", "gain", "settling", "comparator", "jitter"]
IDEAL = Terms(ktc=False, ota_noise=False, gain=False, settling=False, comparator=False, jitter=False)


@dataclass
class Parameters:
    """Block figures of one corner."""
    temp_c: float = 27.0
    cs1_f: float = 0.5e-12
    cint1_f: float = 2.0e-12
    cs2a_f: float = 0.25e-12
    cs2b_f: float = 0.25e-12
    cint2_f: float = 0.5e-12
    ota1_u: np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))
    ota1_y: np.ndarray = field(default_factory=lambda: np.array([-1e4, 1e4]))
    ota2_u: np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))
    ota2_y: np.ndarray = field(default_factory=lambda: np.array([-1e4, 1e4]))
    ota1_noise_v2: float = 0.0
    slew1_v_per_s: float = np.inf
    tau1_s: float = 0.0
    slew2_v_per_s: float = np.inf
    tau2_s: float = 0.0
    comp_offset_v: float = 0.0
    comp_hyst_v: float = 0.0
    jitter_s: float = JITTER
    phase_s: float = PHASE

    @classmethod
    def from_blocks(cls, figures):
        known = cls.__dataclass_fields__
        return cls(**{key: value for key, value in figures.items() if key in known})

    def ktc_v2(self, capacitance):
        """Differential sampled noise of one capacitor pair over both phases."""
        return 4 * BOLTZMANN * (self.temp_c + 273.15) / capacitance


# ----------------------------------------------------------------------------
# integrator with a finite-gain OTA
# ----------------------------------------------------------------------------
class Integrator:
    """Charge balance of one integrator at the end of phi2.

    With the summing-node voltage vs = -u, where the OTA's DC curve gives
    y = F(u), charge conservation over a cycle is

        Cint y[k] + (Cint + Cs) u[k] = Cint y[k-1] + Cint u[k-1] + Q[k]

    where Q is the charge that the sampling capacitors bring. The left side
    rises with u, so u[k] is read from a table of it.
    """

    def __init__(self, cint, csum, u, y, finite, slew, tau, phase, settling):
        self.cint = cint
        self.finite = finite
        self.u, self.y = np.asarray(u, float), np.asarray(y, float)
        self.left = cint * self.y + (cint + csum) * self.u
        self.slew, self.tau, self.phase, self.settling = slew, tau, phase, settling

    def start(self, lanes):
        state = np.zeros(lanes)
        u = np.interp(0.0, self.left, self.u) if self.finite else 0.0
        return state, np.full(lanes, u)

    def step(self, y, u, charge):
        if self.finite:
            right = self.cint * y + self.cint * u + charge
            u_next = np.interp(right, self.left, self.u)
            target = np.interp(u_next, self.u, self.y)
        else:
            u_next = u
            target = y + charge / self.cint
        if self.settling:
            target = y + settle(target - y, self.slew, self.tau, self.phase)
        return target, u_next


def settle(step, slew, tau, time):
    """Output step reached in time: slewing, then linear settling."""
    size = np.abs(step)
    knee = slew * tau
    linear = size * (1 - np.exp(-time / tau))
    slewing = size / slew - tau
    late = knee * np.exp(-(time - slewing) / tau)
    reached = np.where(size <= knee, linear,
                       np.where(slewing >= time, slew * time, size - late))
    return np.sign(step) * reached


# ----------------------------------------------------------------------------
# the loop
# ----------------------------------------------------------------------------
def simulate(params, terms, source, cycles, lanes, seed, chunk=4096):
    """Bitstream d (+-1) and y1 at the end of each phi2, in volts, for each lane.

    source(k, offset) gives the differential input in volts at the sampling
    instants of cycles k (an array), each moved by offset seconds.
    """
    rng = np.random.default_rng(seed)
    first = Integrator(params.cint1_f, params.cs1_f, params.ota1_u, params.ota1_y, terms.gain,
                       params.slew1_v_per_s, params.tau1_s, params.phase_s, terms.settling)
    cs2 = params.cs2a_f + params.cs2b_f
    second = Integrator(params.cint2_f, cs2, params.ota2_u, params.ota2_y, terms.gain,
                        params.slew2_v_per_s, params.tau2_s, params.phase_s, terms.settling)

    sigma_x = np.sqrt(params.ktc_v2(params.cs1_f)) if terms.ktc else 0.0
    sigma_a = np.sqrt(params.ktc_v2(params.cs2a_f)) if terms.ktc else 0.0
    sigma_b = np.sqrt(params.ktc_v2(params.cs2b_f)) if terms.ktc else 0.0
    sigma_ota = np.sqrt(params.ota1_noise_v2) if terms.ota_noise else 0.0
    sigma_t = params.jitter_s if terms.jitter else 0.0
    offset = params.comp_offset_v if terms.comparator else 0.0
    half_hyst = params.comp_hyst_v / 2 if terms.comparator else 0.0

    y1, u1 = first.start(lanes)
    y2, u2 = second.start(lanes)
    decision = np.ones(lanes)
    bits = np.empty((lanes, cycles))
    states = np.empty((lanes, cycles))

    for begin in range(0, cycles, chunk):
        count = min(chunk, cycles - begin)
        index = np.arange(begin, begin + count)
        noise = rng.standard_normal((4, lanes, count))
        timing = rng.standard_normal((lanes, count)) * sigma_t
        inputs = source(index, timing) + noise[0] * sigma_x + noise[1] * sigma_ota
        for j in range(count):
            # phi1: strobe y2, sample x on Cs1 and y1 on Cs2a and Cs2b
            decision = np.where(y2 + offset > -half_hyst * decision, 1.0, -1.0)
            feedback = decision * REFERENCE
            sampled_a = y1 + noise[2, :, j] * sigma_a
            sampled_b = y1 + noise[3, :, j] * sigma_b

            # phi2: both integrators take their charge
            y1, u1 = first.step(y1, u1, params.cs1_f * (inputs[:, j] - feedback))
            y2, u2 = second.step(y2, u2, params.cs2a_f * (sampled_a - feedback) + params.cs2b_f * sampled_b)
            bits[:, begin + j] = decision
            states[:, begin + j] = y1
    return bits, states


def sine(amplitude, frequencies, phases):
    """A source of one sine a lane, each with its own frequency and phase."""
    frequencies = np.asarray(frequencies, float)[:, None]
    phases = np.asarray(phases, float)[:, None]

    def source(index, offset):
        return amplitude * np.sin(2 * np.pi * frequencies * (index / FS + offset) + phases)
    return source


def constant(level):
    def source(index, offset):
        return np.full(offset.shape, level)
    return source


# ----------------------------------------------------------------------------
# corrected mean as the wake-up measures it
# ----------------------------------------------------------------------------
def sequencer_counts(path=SEQUENCER):
    """Default N_RST and N_RUN of the wake-up sequencer's RTL."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    counts = []
    for name in ("N_RST", "N_RUN"):
        found = re.findall(rf"\bparameter\s+(?:int\s+)?{name}\s*=\s*([^,)]*)[,)]", text)
        if len(found) != 1 or not re.fullmatch(r"\s*[1-9][0-9]*\s*", found[0]):
            raise ValueError(f"{path}: no single whole-number default of {name}")
        counts.append(int(found[0]))
    return tuple(counts)


def window_mean(bits, states, first, window):
    """Corrected mean of the window whose opening y1 sample is states[first]."""
    stop = first + window
    if first < 0 or stop >= len(states):
        raise ValueError(f"a window of {window} cycles from {first} lies outside {len(states)} cycles")
    decisions = bits[first + 1:stop + 1]
    return decisions.mean() + (states[stop] - states[first]) / REFERENCE / (0.25 * window)


def corrected_mean(params, terms, x, seed, window=64, sequencer=SEQUENCER, source=None):
    """Corrected mean over the window after VALID, x being the input as a share of full scale.

    y1 starts at zero, as the reset leaves it, and the first integrator's
    weight is Cs1/Cint1. VALID rises on the N_RUN-th falling CLK edge after the
    reset release and the window opens at the next rising edge, so its first
    y1 sample follows N_RUN + 1 phi2 phases. source, if given, replaces the
    constant input.
    """
    _, run_cycles = sequencer_counts(sequencer)

    # states[k] is y1 after k + 1 phi2 phases
    first = run_cycles
    source = source or constant(x * REFERENCE)
    bits, states = simulate(params, terms, source, first + 1 + window, 1, seed)
    return window_mean(bits[0], states[0], first, window)
