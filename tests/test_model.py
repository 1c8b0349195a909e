"""Phase-domain model and model bench tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import mdll  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

PS = 1e-12


def loop(**changes):
    values = dict(k_injected=8 * PS, tau_vr=1e-12, k_dcdl=3 * PS, sigma_bbpd=1.5 * PS)
    values.update(changes)
    return mdll.Loop(**values)


# Spur terms

def test_lsb_spur_terms():
    print("spur terms of 240 kHz a LSB and 3 ps a DCDL step")
    assert mdll.lsb_spur_dac(240e3) == pytest.approx(-52.40, abs=0.01)
    assert mdll.lsb_spur_dcdl(3 * PS, 8, 10e-9) == pytest.approx(-52.40, abs=0.01)
    assert mdll.lsb_spur_dcdl(3 * PS, 6, 10e-9) == pytest.approx(20 * math.log10(1.8e-3), abs=0.01)


def test_residual_component_is_a_sampled_sawtooth():
    print("F_REF component of a 15 ps residual at FCW 8")
    # Edge k is early by k D / 8; its F_REF component is D / (8 sin(pi / 8))
    component = mdll.reference_component(mdll.residual_edges(15 * PS))
    assert abs(component) == pytest.approx(15 * PS / (8 * math.sin(math.pi / 8)), rel=1e-9)
    assert mdll.spur_from_amplitude(abs(component), 800e6) == pytest.approx(-38.19, abs=0.01)


def test_spur_of_the_pattern_limit():
    print("1.25 ps of F_REF component at 800 MHz")
    assert mdll.spur_from_amplitude(1.25 * PS, 800e6) == pytest.approx(-50.06, abs=0.01)
    assert mdll.amplitude_from_spur(-50.06, 800e6) == pytest.approx(1.25 * PS, rel=1e-3)


def test_spur_adds_terms_as_amplitudes():
    print("spur: residual and pattern added at the worse phase")
    total, terms = mdll.spur(15 * PS, 1.25j * PS, 240e3, 3 * PS)
    amplitude = (15 / (8 * math.sin(math.pi / 8)) + 1.25) * PS
    amplitude += 2 * mdll.amplitude_from_spur(-52.40, 800e6)
    assert total == pytest.approx(mdll.spur_from_amplitude(amplitude, 800e6), abs=0.02)
    assert terms["pattern"] == pytest.approx(-50.06, abs=0.01)


def test_reference_component_rejects_part_cycles():
    print("garbled edge errors fail")
    with pytest.raises(mdll.ModelError):
        mdll.reference_component(np.zeros(7))
    with pytest.raises(mdll.ModelError):
        mdll.reference_component([0, 1, 2, 3, 4, 5, 6, float("nan")])
    with pytest.raises(mdll.ModelError):
        mdll.spur_from_amplitude(0, 800e6)


# Tuning gains

def test_k_ratio_of_matched_gains_is_one():
    print("K_DAC-VCO = K_DCDL F^2 / FCW gives 1")
    assert mdll.k_ratio(240e3, 3 * PS, 800e6, 8) == pytest.approx(1.0)
    assert mdll.k_ratio(480e3, 3 * PS, 800e6, 8) == pytest.approx(2.0)
    assert mdll.k_ratio(240e3, 3 * PS, 800e6, 6) == pytest.approx(0.75)


def test_scaled_injected_gain():
    print("injected gain scales with K/F^2")
    assert mdll.scaled_injected_gain(11.7 * PS, 240e3, 800e6, 480e3, 800e6) == pytest.approx(23.4 * PS)
    assert mdll.scaled_injected_gain(11.7 * PS, 240e3, 800e6, 240e3, 400e6) == pytest.approx(46.8 * PS)


def test_worst_ratio_in_both_orders():
    print("worst K ratio is the one furthest from 1, either order")
    assert model_bench.worst_ratio([0.5, 1.5]) == 0.5
    assert model_bench.worst_ratio([1.5, 0.5]) == 0.5
    assert model_bench.worst_ratio([2.5, 0.5]) == 2.5
    assert model_bench.worst_ratio([0.5, 2.5]) == 2.5
    with pytest.raises(SystemExit):
        model_bench.worst_ratio([1.0, float("nan")])
    with pytest.raises(SystemExit):
        model_bench.worst_ratio([])


# FTL bandwidth

def test_ftl_bandwidth_of_a_first_order_loop():
    print("first-order sampled loop of gain 0.5 at 50 MHz")
    # K_BB * step = 0.5 with a 1 ps step (8 ps a LSB at 1/8 LSB); VR without lag
    sigma = math.sqrt(2 / math.pi) / 0.5 * PS
    model = loop(sigma_bbpd=sigma)
    expected = math.acos((1 + 0.25 - 0.5) / 1.0) / (2 * math.pi) * 50e6
    assert mdll.ftl_bandwidth(model) == pytest.approx(expected, abs=20e3)


def test_ftl_bandwidth_grows_with_gear():
    print("a step twice as large widens the loop")
    sigma = math.sqrt(2 / math.pi) / 0.25 * PS
    slow = mdll.ftl_bandwidth(loop(sigma_bbpd=sigma, gain=3))
    fast = mdll.ftl_bandwidth(loop(sigma_bbpd=sigma, gain=2))
    assert fast > 1.8 * slow


def test_loop_rejects_bad_parameters():
    print("garbled parameters fail")
    with pytest.raises(mdll.ModelError):
        loop(k_injected=-1 * PS)
    with pytest.raises(mdll.ModelError):
        loop(tau_vr=float("nan"))
    with pytest.raises(mdll.ModelError):
        loop(gain=4)


# The loop in time

def test_loop_pulls_a_fast_start_in():
    print("start 3 LSB high: T1 - T0 positive, the FTL lowers the word")
    model = loop(k_injected=11.7 * PS, tau_vr=26e-9, sigma_bbpd=0.5 * PS)
    errors = mdll.frequency_step(model, word=3, cycles=80)
    assert errors[0] == pytest.approx(3 * 11.7 * PS)
    assert np.all(np.abs(errors[-16:]) < 11.7 * PS)


def test_loop_pulls_a_slow_start_in():
    print("start 3 LSB low: T1 - T0 negative, the FTL raises the word")
    model = loop(k_injected=11.7 * PS, tau_vr=26e-9, sigma_bbpd=0.5 * PS)
    errors = mdll.frequency_step(model, word=-3, cycles=80)
    assert errors[0] == pytest.approx(-3 * 11.7 * PS)
    assert np.all(np.abs(errors[-16:]) < 11.7 * PS)


def test_loop_is_deterministic():
    print("fixed seed, equal runs")
    model = loop(k_injected=11.7 * PS, tau_vr=26e-9)
    first = mdll.frequency_step(model, word=2, cycles=40)
    second = mdll.frequency_step(model, word=2, cycles=40)
    assert np.array_equal(first, second)


def test_relock_counts_the_vr_recovery():
    print("relock: no VR error relocks at once, a slow VR takes longer")
    model = loop(k_injected=11.7 * PS, tau_vr=26e-9, sigma_bbpd=0.5 * PS)
    cycles, _ = mdll.relock_cycles(model, 0.0, 1.2)
    assert cycles == 1
    # 1 ns of error decaying with 26 ns reaches 15 ps after about 109 ns
    cycles, errors = mdll.relock_cycles(model, 1e-9 / 1.2, 1.2)
    expected = 26e-9 * math.log(1e-9 / 15e-12) / 10e-9
    assert expected - 1 <= cycles <= expected + 3
    assert errors[0] < 0
    slower, _ = mdll.relock_cycles(mdll.replace(model, tau_vr=52e-9), 1e-9 / 1.2, 1.2)
    assert slower > cycles


# Phase noise

def test_isf_fit_recovers_known_harmonics():
    print("ISF from kicks: DC and first harmonic")
    phases = (np.arange(32) + 0.3) / 32
    h = 2e-4 + 1e-3 * np.sin(2 * np.pi * phases) + 3e-4 * np.cos(4 * np.pi * phases)
    charge = 3e-15
    coefficients = mdll.isf_from_kicks(phases, h * charge, charge, harmonics=4)
    assert coefficients[0].real == pytest.approx(2e-4, rel=1e-6)
    assert mdll.isf(coefficients, [0.25])[0] == pytest.approx(2e-4 + 1e-3 - 3e-4, rel=1e-6)
    with pytest.raises(mdll.ModelError):
        mdll.isf_from_kicks(phases[:5], h[:5], charge, harmonics=4)


def test_ring_psd_of_white_noise():
    print("white noise through a sine ISF: S_x = nodes mean(h^2) S_i / w^2")
    phases = np.arange(16) / 16
    h = 1e3 * np.sin(2 * np.pi * phases)
    noise = np.full(16, 1e-23)
    frequency = np.array([1e6])
    psd = mdll.ring_timing_psd(frequency, h, noise[:, None], noise, nodes=8)
    assert psd[0] == pytest.approx(8 * 0.5e6 * 1e-23 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    with pytest.raises(mdll.ModelError):
        mdll.ring_timing_psd(frequency, h, noise[:8, None], noise)


def test_injection_shaping_at_low_frequency():
    print("reset each cycle: (w T0)^2 mean(k^2) at low frequency, 2 at F_REF")
    t0 = 10e-9 / 8
    low = mdll.injection_shaping([1e3])[0]
    assert low == pytest.approx((2 * np.pi * 1e3 * t0) ** 2 * 17.5, rel=1e-4)
    # At F_REF the cosines of the eight edges cancel
    assert mdll.injection_shaping([100e6])[0] == pytest.approx(2.0, rel=1e-6)


def test_reference_psd_at_10k():
    print("crystal at 10 kHz: -130 dBc/Hz")
    psd = mdll.reference_timing_psd([10e3, 100e6])
    assert psd[0] == pytest.approx(2e-13 / (2 * np.pi * 100e6) ** 2, rel=1e-9)
    assert psd[1] == pytest.approx(2 * 10 ** -15.5 / (2 * np.pi * 100e6) ** 2, rel=1e-9)


def test_integrated_jitter_of_a_flat_psd():
    print("flat 1e-30 s^2/Hz over 10 kHz to 40 MHz")
    f = np.geomspace(1e3, 1e9, 100)
    assert mdll.integrated_jitter(f, np.full(100, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (40e6 - 10e3)),
                                                                          rel=1e-6)
    with pytest.raises(mdll.ModelError):
        mdll.integrated_jitter(f[:50], np.full(50, 1e-30))


def test_edge_psd_of_white_edges():
    print("white 1 ps edge noise: a tenth of its power lies below 40 MHz")
    random = np.random.default_rng(3)
    edges = random.standard_normal(8 * 40000) * PS
    f, psd = mdll.edge_psd(edges)
    jitter = mdll.jitter_in_band(f, psd)
    assert jitter == pytest.approx(PS * math.sqrt(0.1), rel=0.05)


def test_edge_psd_leaves_out_the_pattern():
    print("a repeated pattern is spur, not jitter")
    edges = np.tile(np.arange(8) * PS, 20000)
    f, psd = mdll.edge_psd(edges)
    assert mdll.jitter_in_band(f, psd) < 1e-3 * PS


# Noise sequences and the jitter of a cycle sequence

def test_noise_sequence_white():
    print("a flat table of 2e-9 LSB^2/Hz gives 2e-9 x 50 MHz of variance")
    samples = mdll.noise_sequence([1e3, 5e7], [2e-9, 2e-9], 1 << 16, seed=4)
    assert np.var(samples) == pytest.approx(2e-9 * 5e7, rel=0.03)


def test_noise_sequence_follows_its_table():
    print("a table ten times higher above 1 MHz puts ten times the density there")
    table_f, table_s = [1e3, 9.9e5, 1.01e6, 5e7], [1e-10, 1e-10, 1e-9, 1e-9]
    samples = mdll.noise_sequence(table_f, table_s, 1 << 16, seed=5)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * mdll.T_REF / samples.size
    bins = np.fft.rfftfreq(samples.size, mdll.T_REF)
    low = spectrum[(bins > 1e4) & (bins < 5e5)].mean()
    high = spectrum[(bins > 2e6) & (bins < 4e7)].mean()
    assert low == pytest.approx(1e-10, rel=0.1)
    assert high == pytest.approx(1e-9, rel=0.1)


def test_noise_sequence_is_seeded():
    print("one seed repeats, another does not")
    first = mdll.noise_sequence([1e3, 5e7], [1e-9, 1e-9], 1024, seed=7)
    assert np.array_equal(first, mdll.noise_sequence([1e3, 5e7], [1e-9, 1e-9], 1024, seed=7))
    assert not np.array_equal(first, mdll.noise_sequence([1e3, 5e7], [1e-9, 1e-9], 1024, seed=8))


@pytest.mark.parametrize("frequencies, psd, cycles", [
    ([1e3], [1e-9], 1024), ([5e7, 1e3], [1e-9, 1e-9], 1024), ([1e3, 5e7], [1e-9, -1e-9], 1024),
    ([1e3, 5e7], [1e-9, math.nan], 1024), ([0.0, 5e7], [1e-9, 1e-9], 1024), ([1e3, 5e7], [1e-9, 1e-9], 8),
    ([1e3, 5e7], [1e-9], 1024),
])
def test_noise_sequence_garbled(frequencies, psd, cycles):
    with pytest.raises(mdll.ModelError):
        mdll.noise_sequence(frequencies, psd, cycles, seed=1)


def test_lagged_step():
    print("a step through a pole of 0.75 rises by a quarter of what is left each cycle")
    out = mdll.lagged(np.ones(5), 0.75)
    assert out == pytest.approx([0.0, 0.25, 0.4375, 0.578125, 0.68359375])
    assert mdll.lagged([0.0, 2.0, 5.0], 0.0) == pytest.approx([0.0, 0.0, 2.0])
    with pytest.raises(mdll.ModelError):
        mdll.lagged(np.ones(3), 1.0)
    with pytest.raises(mdll.ModelError):
        mdll.lagged([1.0, math.nan], 0.5)


def test_cycle_edges_carry_their_share():
    print("T1 - T0 of 8 ps puts 0 to -7 ps on the eight edges")
    assert mdll.cycle_edges([8 * PS]) == pytest.approx(-np.arange(8) * PS)
    assert mdll.cycle_edges([8 * PS, -16 * PS], fcw=2) == pytest.approx([0.0, -4 * PS, 0.0, 8 * PS])


def test_cycle_jitter_of_a_tone():
    print("a 1 MHz tone of 10 ps in T1 - T0 is 3.5/8 of 10 ps peak on the edges; 1 kHz lies below the band")
    n = np.arange(1 << 15)
    tone = 10 * PS * np.sin(2 * np.pi * 1e6 * n * mdll.T_REF)
    assert mdll.cycle_jitter(tone) == pytest.approx(3.5 / 8 * 10 * PS / math.sqrt(2), rel=0.02)
    slow = 10 * PS * np.sin(2 * np.pi * 1e3 * n * mdll.T_REF)
    assert mdll.cycle_jitter(slow) < 0.05 * 3.5 / 8 * 10 * PS
    with pytest.raises(mdll.ModelError):
        mdll.cycle_jitter(tone[:64])
    with pytest.raises(mdll.ModelError):
        mdll.cycle_jitter(np.append(tone, math.nan))


def test_simulate_takes_word_noise():
    print("the FTL replica moves T1 - T0 by the noise through VR's lag, and needs a sample a cycle")
    quiet, _ = mdll.simulate(loop(), 40, mdll.LoopState(settling=40))
    noisy, _ = mdll.simulate(loop(), 40, mdll.LoopState(settling=40), word_noise=np.full(40, 2.0))
    assert noisy[-1] - quiet[-1] == pytest.approx(2.0 * 8 * PS, rel=1e-3)
    with pytest.raises(mdll.ModelError):
        mdll.simulate(loop(), 40, word_noise=np.zeros(39))


# Bench parsing and measurement

def test_parse_fields():
    print("echoed results: good, short, garbled and missing")
    assert model_bench.parse_fields("x\nring 1 2e-9 3 -4\n", "ring", 4, "job") == [1, 2e-9, 3, -4]
    with pytest.raises(SystemExit):
        model_bench.parse_fields("ring 1 2\n", "ring", 4, "job")
    with pytest.raises(SystemExit):
        model_bench.parse_fields("ring 1 2 x 4\n", "ring", 4, "job")
    with pytest.raises(SystemExit):
        model_bench.parse_fields("ta = 1\n", "ring", 4, "job")


def test_kick_response_reads_phase_and_delay():
    print("a kick at 0.3 of a period that delays later edges by 2 ps")
    period = 1.25e-9
    edges = np.arange(40) * period
    kick = 20 * period + 0.3 * period
    edges[21:] += 2 * PS
    phases, shifts = model_bench.kick_response(edges, np.array([kick]))
    assert phases[0] == pytest.approx(0.3, rel=1e-6)
    assert shifts[0] == pytest.approx(2 * PS, abs=0.05 * PS)
    edges[21:] -= 4 * PS
    _, shifts = model_bench.kick_response(edges, np.array([kick]))
    assert shifts[0] == pytest.approx(-2 * PS, abs=0.05 * PS)
    with pytest.raises(measure.MeasureError):
        model_bench.kick_response(edges[:22], np.array([kick]))


def test_fit_lag():
    print("exponential approach with 26 ns")
    times = np.arange(20) * 10e-9
    errors = 5 * PS + 40 * PS * np.exp(-times / 26e-9)
    assert model_bench.fit_lag(times, errors, 5 * PS) == pytest.approx(26e-9, rel=0.02)
    with pytest.raises(measure.MeasureError):
        model_bench.fit_lag(times, np.full(20, 5 * PS), 5 * PS)


def test_read_noise_rejects_garbled_table(tmp_path):
    print("a noise table with two spectra or text fails")
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum other\n1e3 1e-9 2\n1e4 1e-9 2\n1e5 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        model_bench.read_noise(path)
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 nan\n1e5 1e-9\n")
    with pytest.raises(measure.MeasureError):
        model_bench.read_noise(path)


def test_fractional_start_word():
    print("a start 1.5 LSB above the lock word reads 1.5 LSB of T1 - T0")
    model = loop(k_injected=11.7 * PS, tau_vr=26e-9)
    errors = mdll.frequency_step(model, word=1.5, cycles=4)
    assert errors[0] == pytest.approx(1.5 * 11.7 * PS)
    errors = mdll.frequency_step(model, word=-1.7, cycles=4)
    assert errors[0] == pytest.approx(-1.7 * 11.7 * PS)
