"""Known answers for the model's measurements: static linearity, spectrum, agreement and the parameter fits."""

import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characterise  # noqa: E402
import converter_figures as figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.8 / 256


def quantise(volts, bits=8):
    return min((1 << bits) - 1, max(0, math.floor((volts + 0.4) / (0.8 / (1 << bits)))))


def ramp(transfer=quantise, points_per_code=16):
    count = (256 + 16) * points_per_code
    return [transfer(-0.4 - 8 * LSB + (index + 0.5) * LSB / points_per_code) for index in range(count)]


# static linearity

def test_ideal_ramp_is_linear():
    result = figures.static_linearity(ramp())
    assert result["dnl_max_lsb"] < 0.01
    assert result["inl_max_lsb"] < 0.01
    assert result["missing_codes"] == 0
    assert result["reversals"] == 0


def test_a_wide_code_gives_its_dnl():
    # code 100 takes its neighbour's width: DNL +1 there, -1 at 101, which is missing
    def transfer(volts):
        code = quantise(volts)
        return 100 if code == 101 else code
    result = figures.static_linearity(ramp(transfer))
    assert result["dnl_max_lsb"] == pytest.approx(1.0, abs=0.02)
    assert result["missing_codes"] == 1


def test_a_half_lsb_step_gives_half_an_lsb():
    # every code above 128 shifted up by half an LSB: a 1.5 LSB code at 128, INL 0.5 from there on, less the fit
    def transfer(volts):
        return quantise(volts + LSB / 2) if volts > -0.4 + 129 * LSB else quantise(volts)
    result = figures.static_linearity(ramp(transfer))
    assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=0.07)
    assert 0.2 < result["inl_max_lsb"] < 0.3


def test_inl_has_its_sign_either_way():
    bow = lambda volts: quantise(volts + 0.5 * LSB * math.sin(math.pi * (volts + 0.4) / 0.8))
    sag = lambda volts: quantise(volts - 0.5 * LSB * math.sin(math.pi * (volts + 0.4) / 0.8))
    first = figures.static_linearity(ramp(bow))["inl_max_lsb"]
    second = figures.static_linearity(ramp(sag))["inl_max_lsb"]
    assert first == pytest.approx(0.5, abs=0.1)
    assert second == pytest.approx(0.5, abs=0.1)


def test_reversal_is_counted():
    codes = ramp()
    at = codes.index(50)
    codes[at:at + 3] = [51, 51, 50]
    assert figures.static_linearity(codes)["reversals"] == 1


def test_a_ramp_short_of_the_ends_fails():
    with pytest.raises(figures.FigureError):
        figures.static_linearity(ramp()[200:])


def test_per_code_figures_agree_with_the_maxima():
    bow = lambda volts: quantise(volts + 0.5 * LSB * math.sin(math.pi * (volts + 0.4) / 0.8))
    def wide(volts):
        code = quantise(volts)
        return 100 if code == 101 else code
    for codes in (ramp(), ramp(bow), ramp(wide)):
        dnl, inl = figures.code_linearity(codes)
        result = figures.static_linearity(codes)
        assert len(dnl) == 254 and len(inl) == 255
        assert max(abs(value) for value in dnl) == result["dnl_max_lsb"]
        assert max(abs(value) for value in inl) == result["inl_max_lsb"]
        assert sum(1 for value in dnl if value == -1) == result["missing_codes"]
        assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)


def test_garbled_codes_fail():
    with pytest.raises(figures.FigureError):
        figures.static_linearity([0, 1, "x", 255])
    with pytest.raises(figures.FigureError):
        figures.static_linearity([0, 300, 255])
    with pytest.raises(figures.FigureError):
        figures.static_linearity([])


# spectrum

def sine_codes(bits, size=4096, signal_bin=1847, third=0.0):
    codes = []
    for index in range(size):
        phase = 2 * math.pi * signal_bin * index / size + 0.3
        volts = 0.4 * 0.999 * math.sin(phase) + third * math.sin(3 * phase)
        codes.append(quantise(volts, bits) << (8 - bits))
    return codes


def test_ideal_eight_bits_give_the_textbook_sndr():
    result = figures.spectrum(sine_codes(8), 1847)
    assert result["sndr_db"] == pytest.approx(6.02 * 8 + 1.76, abs=0.4)


def test_seven_bits_lose_six_db():
    assert figures.spectrum(sine_codes(7), 1847)["sndr_db"] == pytest.approx(6.02 * 7 + 1.76, abs=0.4)


def test_a_third_harmonic_sets_the_sfdr():
    # -50 dBc at the third harmonic, well above the quantisation spurs
    result = figures.spectrum(sine_codes(8, third=0.4 * 10 ** (-50 / 20)), 1847)
    assert result["sfdr_db"] == pytest.approx(50, abs=1.0)


def test_incoherent_or_odd_records_fail():
    with pytest.raises(figures.FigureError):
        figures.spectrum(sine_codes(8)[:4000], 1847)
    with pytest.raises(figures.FigureError):
        figures.spectrum(sine_codes(8), 1024)
    with pytest.raises(figures.FigureError):
        figures.spectrum([128] * 4096, 1847)


# agreement

def test_largest_difference_either_way():
    assert figures.max_difference([10, 20, 30], [10, 22, 29]) == 2
    assert figures.max_difference([10, 22, 29], [10, 20, 30]) == 2


def test_records_of_other_lengths_fail():
    with pytest.raises(figures.FigureError):
        figures.max_difference([1, 2, 3], [1, 2])


# parameter fits

def test_stage_one_fit_recovers_c_and_f():
    # a stage with c = 0.9975, Cf = 660 fF, network 1338 fF, amplifier input 92 fF, gain 4750
    c, cf, network, amplifier_input, gain = 0.9975, 660e-15, 1338e-15, 92e-15, 4750.0
    total = network + amplifier_input
    f = 1 / (1 + total / (cf * gain))
    stages = {"amp_gain_1": gain, "dac_gain_1": -c * f, "summing_share_1": c * cf / total,
              "cf_1": cf, "ctotal_1": network}
    for stage in range(2, 8):
        stages.update({f"charge_ratio_{stage}": 0.995, f"cf_{stage}": 169e-15, f"ctotal_{stage}": 360e-15})
    fitted_c, fitted_f, fitted_input = characterise.stage_parameters(stages)
    assert fitted_c[1] == pytest.approx(c, rel=1e-9)
    assert fitted_f[1] == pytest.approx(f, rel=1e-9)
    assert fitted_input == pytest.approx(amplifier_input, rel=1e-6)
    beta = 169e-15 / (360e-15 + amplifier_input)
    assert fitted_f[4] == pytest.approx(1 / (1 + 1 / (beta * gain)), rel=1e-12)
    assert fitted_c[7] == 0.995


def test_a_stage_that_does_not_amplify_fails():
    stages = {"amp_gain_1": 4750.0, "dac_gain_1": 0.99, "summing_share_1": 0.46, "cf_1": 6.6e-13,
              "ctotal_1": 1.3e-12}
    with pytest.raises(characterise.CharacterisationError):
        characterise.stage_parameters(stages)


def test_harmonic_coefficients_reproduce_the_harmonics():
    a2, a3 = characterise.switch_harmonics(0.4, 4e-5, 2e-4)
    # x + a2 x^2 + a3 x^3 for x = A sin: second harmonic a2 A^2 / 2, third a3 A^3 / 4
    assert a2 * 0.4 ** 2 / 2 == pytest.approx(4e-5)
    assert a3 * 0.4 ** 3 / 4 == pytest.approx(2e-4)
    with pytest.raises(characterise.CharacterisationError):
        characterise.switch_harmonics(0.0, 1e-5, 1e-5)


def test_input_noise_adds_in_power():
    sampled = 2 * characterise.BOLTZMANN * 300.0 / characterise.STAGE1_SAMPLING_F
    noise = characterise.input_noise(2e-4, 4e-4, 2.0, 2.0, 300.0 - 273.15)
    assert noise == pytest.approx(math.sqrt(sampled + 1e-8 + 1e-8), rel=1e-9)


def test_a_stage_without_noise_fails():
    for silent in ((0.0, 4e-4), (2e-4, 0.0)):
        with pytest.raises(characterise.CharacterisationError):
            characterise.input_noise(*silent, 2.0, 2.0, 27.0)


def test_figures_are_read_once_and_whole():
    log = "noise\ncharge_ratio_2 = 0.9947\ncf_2 = 1.69E-13\n"
    assert characterise.figures_of(log, ["charge_ratio_2", "cf_2"]) == {"charge_ratio_2": 0.9947, "cf_2": 1.69e-13}
    for broken in ("charge_ratio_2 = 0.9947\n", "charge_ratio_2 = nan\ncf_2 = 1\n",
                   "charge_ratio_2 = 1\ncharge_ratio_2 = 1\ncf_2 = 1\n", "charge_ratio_2 = \ncf_2 = 1\n"):
        with pytest.raises(characterise.CharacterisationError):
            characterise.figures_of(broken, ["charge_ratio_2", "cf_2"])
