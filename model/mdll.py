"""Botlock phase-domain model"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

T_REF = 10e-9
F_REF = 1 / T_REF
FCW = 8

# Integrated jitter band
JITTER_LOW = 10e3
JITTER_HIGH = 40e6

# Reference crystal: -130 dBc/Hz at 10 kHz and a -155 dBc/Hz floor. Only the two points are
# given, so the slope between them is taken as 20 dB a decade.
REF_NOISE_10K_DBC = -130.0
REF_FLOOR_DBC = -155.0

# Relock: standby length and the lock window of |T1 - T0|
STANDBY = 100e-6
LOCK_LIMIT = 15e-12

# Logic as built: ignored slots after a start, fraction bits, gear steps of 8 >> gear eighths
SETTLE_SLOTS = 8
FRACTION_STEPS = 8
DEFAULT_GAIN = 3
DCDL_ACQUIRE_STRIDE = 4
START_GEAR = 1          # half an LSB a decision after a preload
RUN_OUT = 16            # decisions of one sign that double the step


class ModelError(Exception):
    """Parameters or measurements that the model cannot use."""


@dataclass(frozen=True)
class Loop:
    """Parameters of the injected ring and its FTL, in seconds unless named otherwise."""

    k_injected: float       # T1 - T0 for one DAC LSB under injection
    tau_vr: float           # VR's lag under injection
    k_dcdl: float           # DCDL fine step
    sigma_bbpd: float       # rms timing noise at the BBPD's decision
    fcw: int = FCW
    t_ref: float = T_REF
    gain: int = DEFAULT_GAIN

    def __post_init__(self):
        for name in ("k_injected", "tau_vr", "k_dcdl", "sigma_bbpd", "t_ref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive and finite, not {value!r}")
        if self.fcw < 2 or not 0 <= self.gain <= 3:
            raise ModelError(f"FCW {self.fcw} or gain {self.gain} out of range")

    @property
    def vr_pole(self):
        """Share of VR's remaining error kept after one reference cycle."""
        return math.exp(-self.t_ref / self.tau_vr)


# Spur

def lsb_spur_dac(k_dac_hz, f_ref=F_REF):
    """Spur of one DAC LSB, 20 log(K_DAC-VCO / F_REF), in dBc."""
    return 20 * math.log10(k_dac_hz / f_ref)


def lsb_spur_dcdl(k_dcdl, fcw=FCW, t_ref=T_REF):
    """Spur of one DCDL step, 20 log(FCW K_DCDL / T_REF), in dBc."""
    return 20 * math.log10(fcw * k_dcdl / t_ref)


def residual_edges(residual, fcw=FCW):
    """Edge-time error in one reference cycle for a static T1 - T0.

    With (FCW - 1) T0 + T1 = T_REF, T0 is short of T_REF/FCW by residual/FCW,
    so edge k after the injected one is early by k residual/FCW.
    """
    return -np.arange(fcw) * residual / fcw


def reference_component(edge_errors, fcw=FCW):
    """Complex peak amplitude at F_REF of an edge-time error, FCW edges a cycle."""
    errors = np.asarray(edge_errors, dtype=float)
    if errors.ndim != 1 or errors.size < fcw or errors.size % fcw or not np.all(np.isfinite(errors)):
        raise ModelError(f"{errors.size} edge errors are not whole cycles of {fcw}")
    errors = errors - errors.mean()
    index = np.arange(errors.size)
    return complex(2.0 / errors.size * np.sum(errors * np.exp(-2j * np.pi * index / fcw)))


def spur_from_amplitude(amplitude, f_out):
    """Sideband of a sinusoidal edge-time error of this peak amplitude, in dBc."""
    if amplitude <= 0:
        raise ModelError("a spur needs a positive amplitude")
    return 20 * math.log10(math.pi * f_out * amplitude)


def amplitude_from_spur(dbc, f_out):
    return 10 ** (dbc / 20) / (math.pi * f_out)


def spur(residual, pattern, k_dac_hz, k_dcdl, fcw=FCW, t_ref=T_REF):
    """Reference spur in dBc and its terms.

    The pattern (complex F_REF component of the settled injected ring at T1 = T0)
    and the residual's component are added as amplitudes at the worse phase, so
    their magnitudes add. Both LSB terms are added to them as amplitudes too.
    """
    f_out = fcw / t_ref
    terms = {
        "residual": abs(reference_component(residual_edges(residual, fcw), fcw)),
        "pattern": abs(pattern),
        "dac_lsb": amplitude_from_spur(lsb_spur_dac(k_dac_hz, 1 / t_ref), f_out),
        "dcdl_lsb": amplitude_from_spur(lsb_spur_dcdl(k_dcdl, fcw, t_ref), f_out),
    }
    total = sum(terms.values())
    return spur_from_amplitude(total, f_out), {name: spur_from_amplitude(value, f_out)
                                                for name, value in terms.items() if value > 0}


# Tuning gains

def k_ratio(k_dac_hz, k_dcdl, f_out, fcw=FCW):
    """Measured K_DAC-VCO over K_DCDL F_OUT^2 / FCW."""
    return k_dac_hz / (k_dcdl * f_out ** 2 / fcw)


def scaled_injected_gain(k_injected, k_dac_here, f_here, k_dac_there, f_there):
    """Injected T1 - T0 per LSB at another code, scaled by the free-running period step K_DAC/F^2."""
    return k_injected * (k_dac_there / f_there ** 2) / (k_dac_here / f_here ** 2)


# FTL bandwidth

def bbpd_gain(sigma):
    """Linearised bang-bang gain, decisions per second of input, for Gaussian input noise."""
    return math.sqrt(2 / math.pi) / sigma


def ftl_response(loop, frequencies):
    """Closed-loop response of the linearised FTL at the given frequencies.

    One TRACK decision every two reference cycles moves the word by 1/8 LSB
    at the programmed gain; VR follows the word with its lag over those two
    cycles; the error is read one decision later.
    """
    step = loop.k_injected * (8 >> loop.gain) / FRACTION_STEPS
    gain = bbpd_gain(loop.sigma_bbpd) * step
    period = 2 * loop.t_ref
    pole = math.exp(-period / loop.tau_vr)
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * period)
    lag = (1 - pole) * z / (z - pole)
    integrator = 1 / (z - 1)
    open_loop = gain * integrator * lag
    return open_loop / (1 + open_loop)


def ftl_bandwidth(loop, points=4000):
    """Highest frequency below the decision rate's Nyquist at which the FTL's response is 3 dB down or more."""
    nyquist = 1 / (4 * loop.t_ref)
    frequencies = np.linspace(nyquist / points, nyquist, points)
    magnitude = np.abs(ftl_response(loop, frequencies))
    inside = magnitude >= 1 / math.sqrt(2)
    if not inside[0]:
        raise ModelError("the FTL's response is below -3 dB at its lowest frequency")
    return float(frequencies[inside][-1])


# Phase noise

def isf_from_kicks(phases, shifts, charge, harmonics=6):
    """Timing sensitivity of one node, seconds of edge delay per coulomb, as Fourier coefficients.

    Each kick of the given charge at phase phases[i] (in cycles) delayed the
    ring's edges by shifts[i] seconds. Returns c[0..harmonics], complex, with
    h(phase) = Re(sum c[k] exp(2 pi j k phase)).
    """
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 2 * harmonics + 1 or not np.all(np.isfinite(shifts)):
        raise ModelError(f"{phases.size} kicks cannot give {harmonics} harmonics")
    if charge == 0:
        raise ModelError("the kick charge must not be zero")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shifts / charge, rcond=None)
    coefficients = [complex(solution[0])]
    for k in range(1, harmonics + 1):
        coefficients.append(complex(solution[2 * k - 1], -solution[2 * k]))
    return np.array(coefficients)


def isf(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    k = np.arange(len(coefficients))
    return np.real(np.exp(2j * np.pi * np.outer(phases, k)) @ coefficients)


def ring_timing_psd(frequencies, isf_values, noise_low, noise_carrier, nodes=8):
    """One-sided free-running timing PSD of the ring, s^2/Hz, from its ISF and cyclostationary noise.

    isf_values: h at each phase point (s/C). noise_low: PSD of the noise
    current into the node at each phase point (rows) and frequency (columns),
    A^2/Hz. noise_carrier: the same PSD near the carrier, one value a phase
    point, for the white part folded down by the ISF's harmonics. Each of the
    ring's nodes is an uncorrelated copy of the one measured.
    """
    h = np.asarray(isf_values, dtype=float)
    low = np.asarray(noise_low, dtype=float)
    carrier = np.asarray(noise_carrier, dtype=float)
    if low.shape[0] != h.size or carrier.shape != h.shape or np.any(low < 0) or np.any(carrier < 0):
        raise ModelError("ISF and noise phase points do not match")
    effective_dc = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    folded = np.mean(h ** 2 * carrier) - np.mean(h * np.sqrt(carrier)) ** 2
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    return nodes * (effective_dc + folded) / omega ** 2


def injection_shaping(frequencies, fcw=FCW, t_ref=T_REF):
    """Power transfer of free-running timing noise to the output edges under a full reset each cycle.

    Edge k after the injected edge carries x(t) - x(t - k T0); averaged over
    the cycle's FCW edges.
    """
    t0 = t_ref / fcw
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    k = np.arange(fcw)
    return np.mean(2 * (1 - np.cos(np.outer(omega, k * t0))), axis=1)


def reference_timing_psd(frequencies, t_ref=T_REF):
    """One-sided timing PSD of the reference crystal, s^2/Hz; the MDLL passes it to the output."""
    f = np.asarray(frequencies, dtype=float)
    dbc = np.maximum(REF_NOISE_10K_DBC - 20 * np.log10(f / 10e3), REF_FLOOR_DBC)
    phase_psd = 2 * 10 ** (dbc / 10)
    return phase_psd / (2 * np.pi / t_ref) ** 2


def integrated_jitter(frequencies, timing_psd, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms timing jitter from a one-sided timing PSD over [low, high]."""
    f = np.asarray(frequencies, dtype=float)
    psd = np.asarray(timing_psd, dtype=float)
    if f.shape != psd.shape or f[0] > low or f[-1] < high or np.any(np.diff(f) <= 0):
        raise ModelError("the PSD does not cover the jitter band")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("the PSD holds a negative or non-finite value")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid))


def edge_psd(edge_errors, fcw=FCW, t_ref=T_REF):
    """One-sided timing PSD, s^2/Hz, of an edge-error sequence with FCW edges a reference cycle.

    The mean pattern of a reference cycle is the spur, not jitter, so it is
    removed first.
    """
    errors = np.asarray(edge_errors, dtype=float)
    cycles = errors.size // fcw
    if cycles < 4 or errors.size % fcw or not np.all(np.isfinite(errors)):
        raise ModelError("too few whole cycles of edge errors")
    errors = errors.reshape(cycles, fcw)
    errors = (errors - errors.mean(axis=0)).ravel()
    spacing = t_ref / fcw
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft(errors * window)
    frequencies = np.fft.rfftfreq(errors.size, spacing)
    # Restore the window's power loss
    return frequencies, 2 * np.abs(spectrum) ** 2 * spacing / np.sum(window ** 2)


def jitter_in_band(frequencies, psd, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms jitter of a PSD on an even frequency grid, summed over [low, high]."""
    frequencies = np.asarray(frequencies, dtype=float)
    band = (frequencies >= low) & (frequencies <= high)
    if band.sum() < 2 or frequencies[1] - frequencies[0] > low:
        raise ModelError("the run is too short to resolve the jitter band")
    return math.sqrt(np.sum(np.asarray(psd)[band]) * (frequencies[1] - frequencies[0]))


def noise_sequence(frequencies, psd, cycles, seed, t_ref=T_REF):
    """Seeded samples, one a reference cycle, whose one-sided PSD follows a table (units^2/Hz).

    Between the table's points the density is interpolated on log scales, and
    beyond its ends it is held, so the table must reach the Nyquist rate.
    """
    f = np.asarray(frequencies, dtype=float)
    density = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the noise table needs two or more rising frequencies with a density each")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("the noise table holds a density that is not positive and finite")
    if cycles < 16:
        raise ModelError("a noise sequence needs 16 cycles or more")
    bins = np.fft.rfftfreq(cycles, t_ref)
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(cycles))
    spectrum[0] = 0.0
    spectrum[1:] *= np.sqrt(np.exp(np.interp(np.log(bins[1:]), np.log(f), np.log(density))) / (2 * t_ref))
    return np.fft.irfft(spectrum, n=cycles)


def lagged(samples, pole):
    """A first-order lag taken once a reference cycle: y[n] = pole * y[n - 1] + (1 - pole) * x[n - 1]."""
    x = np.asarray(samples, dtype=float)
    if not 0 <= pole < 1 or not np.all(np.isfinite(x)):
        raise ModelError("the lag needs a pole in [0, 1) and finite samples")
    y = np.zeros_like(x)
    for n in range(1, x.size):
        y[n] = pole * y[n - 1] + (1 - pole) * x[n - 1]
    return y


def cycle_edges(errors, fcw=FCW):
    """Edge-time errors, FCW a cycle, of an injected ring whose cycles have the given T1 - T0.

    Edge k of a cycle comes k periods after the injection, so it carries
    k / FCW of the cycle's T1 - T0 with the opposite sign.
    """
    errors = np.asarray(errors, dtype=float)
    return (-np.outer(errors, np.arange(fcw)) / fcw).ravel()


def cycle_jitter(errors, fcw=FCW, t_ref=T_REF, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms jitter over [low, high] of the edges of cycles with the given T1 - T0 (seconds)."""
    frequencies, psd = edge_psd(cycle_edges(errors, fcw), fcw, t_ref)
    return jitter_in_band(frequencies, psd, low, high)


# The loop in time

@dataclass
class LoopState:
    """Codes and memory of the FTL between reference cycles; words in LSB from the lock word."""

    word: int = 0
    fraction: int = 0
    residue: int = 0
    vr: float = 0.0          # word that VR has settled to, in LSB from the lock word
    dcdl: float = 0.0        # DCDL delay less the lock T0, in seconds
    gear: int = 0
    have_last: bool = False
    last_up: bool = False
    same_sign: int = 0
    cal_reversals: int = 0
    cal_have_last: bool = False
    cal_last: bool = False
    settling: int = SETTLE_SLOTS
    track_inputs: list = field(default_factory=list)


def simulate(loop, cycles, state=None, offset=0.0, vr_error=None, seed=1, word_noise=None):
    """Run the FTL cycle by cycle; return T1 - T0 of each reference cycle and the final state.

    offset: T1 - T0 added by a frequency step, in seconds. vr_error: seconds of
    T1 - T0 added by VR's own recovery, a function of the cycle's index.
    word_noise: the tuning current's noise of each cycle, in LSB, which VR
    follows as it follows the word. The
    BBPD decides on T1 - T_DCDL (TRACK) and T_DCDL - T0 (CAL) with Gaussian
    noise of sigma_bbpd from a fixed seed. Even cycles hold both windows,
    captured on the extractor's strobe: the logic reads the CAL capture at the
    next falling edge and the TRACK capture at the one after, so the DCDL
    code moves in odd cycles and the word in even ones. The DCDL is a line of
    fine steps without seams, so the logic's search of DF after a seam, which
    holds the word for five CAL decisions, is not modelled.
    """
    state = LoopState() if state is None else replace(state, track_inputs=[])
    if word_noise is not None and len(word_noise) < cycles:
        raise ModelError(f"{len(word_noise)} noise samples for {cycles} cycles")
    random = np.random.default_rng(seed)
    errors = np.empty(cycles)
    pole = loop.vr_pole
    cal_seen = track_seen = None
    for n in range(cycles):
        # Ring under injection this cycle
        # VR's own recovery moves T0 and the DCDL, which runs from VRD, alike
        error = loop.k_injected * state.vr + offset
        t0_error = -error / loop.fcw
        if vr_error is not None:
            error += vr_error(n)
        errors[n] = error

        # Take the capture that this falling edge reads
        reading = None
        if n % 2 == 1 and cal_seen is not None:
            reading = ("cal", cal_seen)
        elif n % 2 == 0 and track_seen is not None:
            reading = ("track", track_seen)

        # Capture both windows of an even cycle
        # TRACK raises the word while T1 is shorter than the DCDL's copy of T0.
        if n % 2 == 0:
            cal_seen = state.dcdl - t0_error + loop.sigma_bbpd * random.standard_normal()
            track_seen = error - (state.dcdl - t0_error) + loop.sigma_bbpd * random.standard_normal()

        # Decide at the falling edge
        word_change = 0
        if state.settling > 0:
            state.settling -= 1
        elif reading is not None and reading[0] == "cal":
            up = reading[1] < 0
            stride = DCDL_ACQUIRE_STRIDE if state.cal_reversals < 2 else 1
            if state.cal_reversals < 2:
                if state.cal_have_last and up != state.cal_last:
                    state.cal_reversals += 1
                state.cal_have_last, state.cal_last = True, up
            state.dcdl += (stride if up else -stride) * loop.k_dcdl
        elif reading is not None:
            state.track_inputs.append(reading[1])
            word_change = track_decision(loop, state, reading[1] < 0)

        # Dither the word by the fraction and let VR follow
        state.word += word_change
        state.residue += state.fraction
        extra = state.residue >= FRACTION_STEPS
        state.residue %= FRACTION_STEPS
        target = state.word + (1 if extra else 0) + (0.0 if word_noise is None else word_noise[n])
        state.vr = pole * state.vr + (1 - pole) * target
    return errors, state


def track_decision(loop, state, up):
    """Gear and fractional integrator of one TRACK decision; returns the word's whole-LSB change."""
    reversal = state.have_last and up != state.last_up
    run_out = state.have_last and not reversal and state.same_sign == RUN_OUT - 1
    acquiring = state.cal_reversals < 2
    gear = state.gear
    if reversal and not acquiring and gear < loop.gain:
        gear += 1
    elif run_out and gear != 0:
        gear -= 1
    elif gear > loop.gain:
        gear = loop.gain
    state.gear = gear
    state.same_sign = 0 if reversal or run_out else state.same_sign + 1
    state.have_last, state.last_up = True, up
    stride = 8 >> gear
    total = state.fraction + (stride if up else -stride)
    state.fraction = total % FRACTION_STEPS
    return total // FRACTION_STEPS


def settled_state(loop, cycles=400, seed=1):
    """State after the loop has run from lock long enough to settle at the programmed gain."""
    state = LoopState(gear=loop.gain, cal_reversals=2, settling=0)
    _, state = simulate(loop, cycles, state, seed=seed)
    return state


def effective_sigma(loop, cycles=4000, seed=1):
    """Rms of the BBPD's TRACK input in the settled loop: its noise, the dither and the limit cycle.

    The bang-bang detector is linearised by this spread, not by its own
    noise alone, because the dithered word and the loop's limit cycle move
    T1 - T_DCDL at every decision.
    """
    state = settled_state(loop, seed=seed)
    _, state = simulate(loop, cycles, state, seed=seed + 3)
    return float(np.std(state.track_inputs))


def frequency_step(loop, word, dcdl_error=0.0, cycles=48, offset=0.0, vr_word=None, gear=START_GEAR, seed=1):
    """T1 - T0 of each reference cycle after a start from given codes.

    word: tuning word less the injected lock word, in LSB, which may be
    fractional; dcdl_error: DCDL
    delay less T0 at the start; offset: a step of T1 - T0 from the ring's
    frequency, in seconds. VR starts settled at vr_word (default: word). The
    logic starts as after a preload: START_GEAR and its ignored slots.
    """
    # The lock word is fractional; carry the part below the code as a static offset
    whole = math.floor(word)
    remainder = word - whole
    start = whole if vr_word is None else vr_word - remainder
    state = LoopState(word=whole, vr=float(start), dcdl=dcdl_error, gear=gear)
    errors, _ = simulate(loop, cycles, state, offset=offset + loop.k_injected * remainder, seed=seed)
    return errors


def relock_cycles(loop, vr_sensitivity, vr_level, standby=STANDBY, limit=LOCK_LIMIT, cycles=200, seed=1):
    """Reference cycles after a standby exit until |T1 - T0| stays within the limit.

    The codes, fraction and DCDL are held through standby, VR falls to zero
    and recharges from the header with its lag, so T1 - T0 starts at
    vr_sensitivity (s/V) times -vr_level and decays with tau_vr. The logic
    ignores its first slots and resumes at its programmed gain, with the
    DCDL at one fine step a decision, as before standby. The standby
    length does not enter at a constant corner; it is kept in the signature
    so that drift can be added.
    """
    if standby <= 0:
        raise ModelError("standby must last some time")
    state = settled_state(loop, seed=seed)
    state.gear, state.have_last, state.same_sign, state.settling = loop.gain, False, 0, SETTLE_SLOTS
    start = -vr_sensitivity * vr_level

    def recovery(n):
        return start * math.exp(-(n + 0.5) * loop.t_ref / loop.tau_vr)

    errors, _ = simulate(loop, cycles, state, vr_error=recovery, seed=seed + 1)
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size and outside[-1] >= cycles - 16:
        return None, errors
    return (1 if outside.size == 0 else int(outside[-1] + 2)), errors


def dither_edges(loop, cycles=20000, seed=1):
    """Edge-time errors of the settled loop, FCW a cycle, from its bang-bang dither and BBPD noise."""
    state = settled_state(loop, seed=seed)
    errors, _ = simulate(loop, cycles, state, seed=seed + 2)
    return cycle_edges(errors, loop.fcw), errors
