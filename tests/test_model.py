import math

import numpy as np
import pytest

from model import records
from model.bench import noise_error_db
from model.blocks import SimulationError, compose, table
from model.channel import BOLTZMANN, Amplifier, Chain, Channel, Release, Spectrum

C1, C2, CIN = 200e-12, 2e-12, 1e-12
FREQUENCY = np.geomspace(1e-3, 1e8, 400)


def flat(value):
    return Spectrum(FREQUENCY, np.full(FREQUENCY.size, value))


def integrator(gbw, dc_gain=1e6):
    """Single-pole OTA: A = A0 / (1 + j f A0 / GBW)."""
    return dc_gain / (1 + 1j * FREQUENCY * dc_gain / gbw)


def channel(gn=2 * math.pi * 1.0 * C2, gbw=1e6, voltage=0.0, current=0.0, chain=0.0):
    amplifier = Amplifier(FREQUENCY, integrator(gbw), CIN, flat(voltage))
    return Channel(c1=C1, c2=C2, amplifier=amplifier, gn=gn, gp=gn, inputs=flat(current),
                   chain_n=flat(chain), chain_p=flat(chain), temperature=300.0)


# GAIN AND CUTOFFS
def test_midband_gain_is_the_capacitor_ratio():
    gain_db, _, _ = channel(gbw=1e9).band(high=1e8)
    assert gain_db == pytest.approx(40.0, abs=0.01)


def test_low_cutoff_from_the_chain_conductance():
    for fl in (1.0, 10.0, 100.0):
        _, measured, _ = channel(gn=2 * math.pi * fl * C2).band()
        assert measured == pytest.approx(fl, rel=0.02)


def test_high_cutoff_from_gbw_and_feedback_factor():
    beta = C2 / (C1 + C2 + CIN)
    for gbw in (1e6, 2e6):
        _, _, fh = channel(gbw=gbw).band()
        assert fh == pytest.approx(gbw * beta, rel=0.03)


def test_gain_error_from_finite_loop_gain():
    amplifier = Amplifier(FREQUENCY, np.full(FREQUENCY.size, 1000.0 + 0j), CIN, flat(0.0))
    model = Channel(C1, C2, amplifier, 1e-15, 1e-15, flat(0), flat(0), flat(0), 300.0)
    loop = 1000.0 * C2 / (C1 + C2 + CIN)
    expected = 20 * math.log10(C1 / C2 / (1 + 1 / loop))
    assert 20 * math.log10(abs(model.gain(np.array([1e3]))[0])) == pytest.approx(expected, abs=1e-3)


def test_gain_inverts():
    assert channel().gain(np.array([1e3]))[0].real < 0


# NOISE
def test_amplifier_noise_scaled_by_the_noise_gain():
    density = channel(voltage=50e-9).noise_density(np.array([1e3]))[0]
    assert density == pytest.approx(50e-9 * (C1 + C2 + CIN) / C1, rel=1e-3)


def test_input_current_noise_on_c1():
    for frequency in (10.0, 1e3):
        density = channel(current=4e-15).noise_density(np.array([frequency]))[0]
        assert density == pytest.approx(4e-15 / (2 * math.pi * frequency * C1), rel=2e-3)


def test_chain_noise_of_both_halves():
    density = channel(chain=1e-15).noise_density(np.array([1e3]))[0]
    assert density == pytest.approx(math.sqrt(2) * 1e-15 / (2 * math.pi * 1e3 * C1), rel=2e-3)


def test_white_noise_integrates_over_the_band():
    total = channel(voltage=50e-9).integrated_noise()
    assert total == pytest.approx(50e-9 * (C1 + C2 + CIN) / C1 * math.sqrt(5e3 - 10), rel=2e-3)


def test_noise_error_either_way():
    assert noise_error_db(5.0, 4.0) == pytest.approx(20 * math.log10(1.25), rel=1e-9)
    assert noise_error_db(4.0, 5.0) == pytest.approx(20 * math.log10(1.25), rel=1e-9)
    with pytest.raises(ValueError):
        noise_error_db(0.0, 5.0)


def test_spectrum_outside_its_range_fails():
    with pytest.raises(ValueError):
        Spectrum(np.array([10.0, 100.0]), np.array([1.0, 1.0])).at(np.array([1.0]))


# PSEUDO-RESISTOR CHAIN
def test_linear_chain_conductance():
    across = np.linspace(-0.5, 0.5, 101)
    chain = Chain(across, 12e-12 * across, flat(0))
    assert chain.conductance(0.0) == pytest.approx(12e-12, rel=1e-6)
    assert chain.conductance(3e-12) == pytest.approx(12e-12, rel=1e-6)


def test_exponential_chain_conductance_at_its_current():
    # I = I0 sinh(V / V0): dI/dV = sqrt(I0^2 + I^2) / V0, in either sweep direction
    i0, v0 = 1e-12, 0.1
    across = np.linspace(0.5, -0.5, 1001)
    chain = Chain(across, i0 * np.sinh(across / v0), flat(0))
    for current in (5e-12, -5e-12):
        assert chain.conductance(current) == pytest.approx(math.hypot(i0, current) / v0, rel=1e-3)


def test_current_beyond_the_chain_fails():
    across = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        Chain(across, 1e-12 * across, flat(0)).conductance(1e-12)


def test_garbled_chain_fails():
    across = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        Chain(across, np.cos(across * 6), flat(0)).conductance(0.5)


# WAKE RESIDUE
def release(charge_xn, charge_xp, gn=2 * math.pi * 100 * C2):
    return Release(charge_xn=charge_xn, charge_xp=charge_xp, pulse=0.35e-3, gn=gn, gp=gn,
                   c1=C1, c2=C2, cin=CIN, temperature=300.0)


def test_charge_difference_steps_out_by_its_ratio_to_c2():
    # out just after release: (Qp - Qn)/C2, then decay with C2/gn
    step = release(0.0, 1e-15).departure(np.array([0.35e-3]))[0]
    assert step == pytest.approx(0.5e-3, rel=1e-3)
    step = release(1e-15, 0.0).departure(np.array([0.35e-3]))[0]
    assert step == pytest.approx(-0.5e-3, rel=1e-3)
    tau = C2 / (2 * math.pi * 100 * C2)
    later = release(1e-15, 0.0).departure(np.array([0.35e-3 + tau]))[0]
    assert later == pytest.approx(-0.5e-3 / math.e, rel=1e-3)


def test_equal_charges_cancel_at_release():
    assert abs(release(5e-15, 5e-15).departure(np.array([0.35e-3]))[0]) < 1e-9


def test_residue_takes_the_worst_of_either_sign():
    sigma = release(0, 0).sampled_sigma()
    plus = release(0.0, 2e-15).residue() - 3 * sigma
    minus = release(2e-15, 0.0).residue() - 3 * sigma
    assert plus == pytest.approx(minus, rel=1e-2)
    tau = 1 / (2 * math.pi * 100)
    assert plus == pytest.approx(1e-3 * math.exp(-(1e-3 - 0.35e-3) / tau), rel=2e-2)


def test_sampled_noise_is_kt_over_c_of_both_inputs():
    node = C1 + C2 + CIN
    expected = math.sqrt(2 * BOLTZMANN * 300.0 / node) * node / C2
    assert release(0, 0).sampled_sigma() == pytest.approx(expected, rel=1e-9)


def test_residue_before_release_fails():
    with pytest.raises(ValueError):
        release(0, 0).departure(np.array([0.1e-3]))


# BLOCK DECKS
def test_deck_parameters_and_listed_cells(tmp_path):
    deck = compose("pseudores", "* header\n", ".subckt pseudores a b\n.ends\n", {"vt": 0.42})
    assert ".param vt=0.42 vo=0" in deck
    assert deck.splitlines()[1:3] == ["* header", ".include cells.spice"]
    with pytest.raises(SimulationError):
        compose("pseudores", "* header\n", "", {"nosuch": 1})
    listed = compose("benches/pr_release.sp", "* header\n", ".subckt pseudores a b\n.ends\n", {})
    assert ".include ip/pseudores.spice" not in listed
    unlisted = compose("benches/pr_release.sp", "* header\n", ".subckt ota a b\n.ends\n", {})
    assert ".include ip/pseudores.spice" in unlisted


def test_data_table_read_and_refused(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency density\n 1 2\n 10 3\n")
    assert table(good, 2)[1, 1] == 3
    bad = tmp_path / "bad.dat"
    bad.write_text(" frequency density\n 1 nan\n 10 3\n")
    for path, columns in ((bad, 2), (good, 3), (tmp_path / "none.dat", 2)):
        with pytest.raises(SimulationError):
            table(path, columns)


# RECORDS
def linear_transfer(gain=1e6, low=0.0, high=1.2):
    output = np.linspace(low, high, 241)
    return np.column_stack([(output - 0.6) / gain, output])


def linear_chain(conductance=12e-12, cubic=0.0):
    across = np.linspace(-0.6, 0.6, 241)
    return Chain(across, conductance * across + cubic * across ** 3, flat(0))


def test_linear_channel_has_no_distortion():
    assert records.thd(channel(), linear_transfer(), linear_chain(), 0.4) < 1e-3


def test_cubic_chain_current_gives_its_third_harmonic():
    # I = G V + k V^3: third harmonic k a^3 / 4 on C2 at 3 kHz, against a
    cubic, amplitude = 2e-10, 0.4
    expected = 100 * (cubic * amplitude ** 3 / 4) / (2 * math.pi * 3e3 * C2) / amplitude
    measured = records.thd(channel(gbw=1e9), linear_transfer(), linear_chain(cubic=cubic), amplitude)
    assert measured == pytest.approx(expected, rel=0.05)


def test_output_beyond_the_rails_clips():
    # a 0.5 V sine clipped at 0.4 V, harmonics 2 to 9 against the fundamental
    wave = np.clip(0.5 * np.sin(2 * np.pi * np.arange(4096) / 4096), -0.4, 0.4)
    levels = np.abs(np.fft.rfft(wave))[1:10]
    expected = 100 * np.sqrt(np.sum(levels[1:] ** 2)) / levels[0]
    measured = records.thd(channel(), linear_transfer(low=0.2, high=1.0), linear_chain(), 0.5)
    assert measured == pytest.approx(expected, rel=0.02)
    assert 5 < measured < 15


def test_tune_for_a_cutoff():
    tune = np.linspace(0, 1.2, 61)
    conductance = 1e-14 * np.exp(tune / 0.05)
    for cutoff in (1.0, 100.0):
        vt = records.tune_for(cutoff, C2, tune, conductance)
        assert 1e-14 * math.exp(vt / 0.05) == pytest.approx(2 * math.pi * cutoff * C2, rel=1e-3)
    with pytest.raises(ValueError):
        records.tune_for(1e9, C2, tune, conductance)


def test_output_stage_curvature_through_the_feedback_factor():
    # static transfer whose input grows with the cube of the output swing: in = (s + 2 s^3) / G
    output = np.linspace(0.0, 1.2, 481)
    swing = output - 0.6
    beta = C2 / (C1 + C2 + CIN)
    for gain in (1e4, 4e4):
        transfer = np.column_stack([(swing + 2.0 * swing ** 3) / gain, output])
        # out less its ideal is -in / beta: third harmonic 2 a^3 / 4, fundamental a + 3/4 2 a^3
        a = 0.4
        third = 2.0 * a ** 3 / 4 / (gain * beta)
        fundamental = a - (a + 0.75 * 2.0 * a ** 3) / (gain * beta)
        expected = 100 * third / fundamental
        assert records.thd(channel(), transfer, linear_chain(), a) == pytest.approx(expected, rel=0.03)
