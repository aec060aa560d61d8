import math
import re
from pathlib import Path

import numpy as np
import pytest

from rumba import model
from rumba.measure import MeasureError, fit_noise, fit_transfer

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = (CASES / "model_ideal.toml").read_text()
R, C, C_ADC = 10e3, 4e-12, 0.2e-12
F_IDEAL = 1 / (2 * math.pi * R * C)
FOUR_KT = 4 * 1.380649e-23 * 300.15


def changed(text=IDEAL, **values):
    """The ideal parameter text with some keys set anew, each given as "group.key" with dots as __."""
    for name, value in values.items():
        *groups, key = name.split("__")
        header = "[" + ".".join(groups) + "]"
        start = text.index(header + "\n") if groups else 0
        end = text.find("\n[", start + 1)
        end = len(text) if end < 0 else end
        section, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text[start:end], count=1)
        assert count == 1, name
        text = text[:start] + section + text[end:]
    return text


def figures(text):
    return model.figures(model.parse(text))


# Known answers of the network

def test_ideal_dvccs_give_the_nominal_pair():
    result = figures(IDEAL)
    assert F_IDEAL == pytest.approx(3.979e6, rel=1e-4, abs=0)
    assert result["f0_mhz"] == pytest.approx(F_IDEAL / 1e6, rel=1e-5, abs=0)
    assert result["q"] == pytest.approx(1.0, abs=1e-5)


def test_ideal_response_is_the_inverting_lowpass():
    freq = np.array([1e3, 1e6, 4e6, 20e6])
    s = 2j * np.pi * freq
    expected = -R / (s**2 * (R * C) ** 2 + s * R * C + 1) / (1 + s * R * C_ADC)
    assert np.allclose(model.response(model.parse(IDEAL), freq), expected, rtol=1e-9)


@pytest.mark.parametrize("rx1, rx2", [(1e3, 0), (0, 1e3), (300, 700)])
def test_x_resistance_adds_to_its_resistor(rx1, rx2):
    # DVCC1's X drives R2 and DVCC2's X drives R1
    result = figures(changed(dvcc1__r_x=rx1, dvcc2__r_x=rx2))
    r1, r2 = R + rx2, R + rx1
    assert result["f0_mhz"] * 1e6 == pytest.approx(1 / (2 * math.pi * C * math.sqrt(r1 * r2)), rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(math.sqrt(r2 / r1), rel=1e-4, abs=0)


# A lead capacitance also puts a zero near 100 MHz into vOUT, which the pole-pair fit (no zeros) reads
# as a shift of about 0.03% in f0; the response itself is held exactly.
CX = 0.15e-12
G = 1 / R
LEAD_FREQ = np.array([1e4, 1e6, 4e6, 3e7])


def test_lead_capacitance_on_x1_acts_beside_c2():
    # D(s) = s²·C1·(C2 + Cx1) + s·(C1·G2 + G1·Cx1) + G1·G2
    parameters = model.parse(changed(dvcc1__c_x=f'"{CX * 1e15} fF"'))
    s = 2j * np.pi * LEAD_FREQ
    d = s**2 * C * (C + CX) + s * (C * G + G * CX) + G * G
    expected = -R * G * (G + s * CX) / (d * (1 + s * R * C_ADC))
    assert np.allclose(model.response(parameters, LEAD_FREQ), expected, rtol=1e-9)
    w0 = math.sqrt(G * G / (C * (C + CX)))
    result = model.figures(parameters)
    assert result["f0_mhz"] * 1e6 == pytest.approx(w0 / (2 * math.pi), rel=1e-3, abs=0)
    assert result["q"] == pytest.approx(w0 * C * (C + CX) / (C * G + G * CX), rel=1e-3, abs=0)


def test_lead_capacitance_on_x2_lowers_q_alone():
    # D(s) = s²·C1·C2 + s·G2·(C1 + Cx2) + G1·G2
    parameters = model.parse(changed(dvcc2__c_x=f'"{CX * 1e15} fF"'))
    s = 2j * np.pi * LEAD_FREQ
    d = s**2 * C * C + s * G * (C + CX) + G * G
    expected = -R * G * (G + s * CX) / (d * (1 + s * R * C_ADC))
    assert np.allclose(model.response(parameters, LEAD_FREQ), expected, rtol=1e-9)
    result = model.figures(parameters)
    assert result["f0_mhz"] * 1e6 == pytest.approx(F_IDEAL, rel=1e-3, abs=0)
    assert result["q"] == pytest.approx(C / (C + CX), rel=1e-3, abs=0)


def test_unequal_resistors_set_q():
    r1, r2 = 8e3, 12.5e3
    result = figures(changed(passives__r1=f'"{r1 / 1e3} kOhm"', passives__r2=f'"{r2 / 1e3} kOhm"'))
    assert result["f0_mhz"] * 1e6 == pytest.approx(1 / (2 * math.pi * C * math.sqrt(r1 * r2)), rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(math.sqrt(r2 / r1), rel=1e-4, abs=0)


def test_each_dvcc_capacitance_lands_on_its_node():
    # DVCC2's Y and Z1+ on node A, DVCC1's Y and both Z- outputs on node B
    result = figures(changed(dvcc2__c_y='"100 fF"', dvcc1__z1__c_z='"200 fF"', dvcc1__c_y='"50 fF"',
                             dvcc1__zn__c_z='"70 fF"', dvcc2__zn__c_z='"30 fF"'))
    ca, cb = 0.3e-12, 0.15e-12
    assert result["f0_mhz"] * 1e6 == pytest.approx(1 / (2 * math.pi * R * math.sqrt((C + ca) * (C + cb))),
                                                   rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(math.sqrt((C + cb) / (C + ca)), rel=1e-4, abs=0)


def test_current_gains_move_f0_and_q_as_the_closed_form():
    b11, b21, b13 = 1.1, 0.95, 1.05
    result = figures(changed(dvcc1__z1__beta=f"{{dc = {b11}, zeros = [], poles = []}}",
                             dvcc2__zn__beta=f"{{dc = {b21}, zeros = [], poles = []}}",
                             dvcc1__zn__beta=f"{{dc = {b13}, zeros = [], poles = []}}"))
    assert result["f0_mhz"] * 1e6 == pytest.approx(F_IDEAL * math.sqrt(b11 * b21), rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(math.sqrt(b11 * b21) / b13, rel=1e-4, abs=0)


def test_z2_gain_sets_only_the_passband_gain():
    parameters = model.parse(changed(dvcc1__z2__beta="{dc = 1.2, zeros = [], poles = []}",
                                     dvcc1__z1__beta="{dc = 0.8, zeros = [], poles = []}"))
    assert model.response(parameters, np.array([100.0]))[0].real == pytest.approx(-R * 1.2 / 0.8, rel=1e-6, abs=0)
    assert model.figures(parameters)["q"] == pytest.approx(math.sqrt(0.8), rel=1e-4, abs=0)


def test_tracking_error_of_dvcc1_alone_raises_q():
    result = figures(changed(dvcc1__alpha="{dc = 0.9, zeros = [], poles = []}"))
    assert result["f0_mhz"] * 1e6 == pytest.approx(F_IDEAL * math.sqrt(0.9), rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(1 / math.sqrt(0.9), rel=1e-4, abs=0)


def test_node_capacitances_add_to_c1_and_c2():
    ca, cb = 0.35e-12, 0.15e-12
    result = figures(changed(nodes__a_capacitance=f'"{ca * 1e15} fF"', nodes__b_capacitance=f'"{cb * 1e15} fF"'))
    assert result["f0_mhz"] * 1e6 == pytest.approx(1 / (2 * math.pi * R * math.sqrt((C + ca) * (C + cb))), rel=1e-4, abs=0)
    assert result["q"] == pytest.approx(math.sqrt((C + cb) / (C + ca)), rel=1e-4, abs=0)


# Noise

def lorentz_band(fp, low=10e3, high=10e6):
    return fp * (math.atan(high / fp) - math.atan(low / fp))


def test_r3_noise_is_its_thermal_noise_on_the_adc_pole():
    _, shares = model.output_noise(model.parse(IDEAL))
    fp = 1 / (2 * math.pi * R * C_ADC)
    assert shares["r3"] == pytest.approx(math.sqrt(FOUR_KT * R * lorentz_band(fp)), rel=2e-4, abs=0)


def test_z2_flicker_corner_adds_its_log_band():
    white, corner, fp = 10e-12, 1e6, 1 / (2 * math.pi * R * C_ADC)
    _, shares = model.output_noise(model.parse(changed(dvcc1__z2__noise=f'"{white * 1e12} pA/rtHz"',
                                                       dvcc1__z2__noise_corner=f'"{corner / 1e6} MHz"')))
    flicker = corner * (math.log(1e6 / 1e3) - 0.5 * math.log((1 + (10e6 / fp) ** 2) / (1 + (10e3 / fp) ** 2)))
    expected = white * R * math.sqrt(lorentz_band(fp) + flicker)
    assert shares["dvcc1_z2"] == pytest.approx(expected, rel=1e-3, abs=0)
    assert shares["dvcc1_z1"] == 0 and shares["dvcc2_zn"] == 0


def test_r1_noise_is_a_bandpass_through_node_b():
    # vOUT/i = -R3·G2·s·C1 / (D(s)·(1 + s·R3·C_ADC)) for a current drawn from X2
    freq = np.array([1e4, 1e6, 4e6, 3e7])
    s = 2j * np.pi * freq
    d = s**2 * C * C + s * C / R + 1 / R**2
    expected = -R * (1 / R) * s * C / (d * (1 + s * R * C_ADC))
    assert np.allclose(model.network(model.parse(IDEAL), freq, {"x2": 1.0}), expected, rtol=1e-9)
    assert np.allclose(model.network(model.parse(IDEAL), freq, {"e2": R}), expected, rtol=1e-9)


# Parameter file

@pytest.mark.parametrize("text, value, unit", [("4.02 pF", 4.02e-12, "F"), ("10 kOhm", 1e4, "Ohm"),
                                               ("1 MHz", 1e6, "Hz"), ("1 mHz", 1e-3, "Hz"), (2.5, 2.5, "F"),
                                               ("-40 degC", -40.0, "degC"), ("3e-15F", 3e-15, "F")])
def test_quantity_reads_prefixes(text, value, unit):
    assert model.quantity(text, unit, "test") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit", [("4 qF", "F"), ("4 pOhm", "F"), ("four pF", "F"), ("4 p F", "F"),
                                        ("nan F", "F"), (True, "F"), ([1], "F"), ("1 k", "")])
def test_quantity_refuses_what_it_cannot_read(text, unit):
    with pytest.raises(model.ParameterError):
        model.quantity(text, unit, "test")


@pytest.mark.parametrize("text, words", [
    (IDEAL.replace('r2 = "10 kOhm"\n', ""), "passives: missing r2"),
    (IDEAL.replace("[dvcc1.zn]", "[dvcc1.zx]"), "dvcc1: missing zn"),
    (changed(passives__c1='"four pF"'), "passives.c1"),
    (changed(passives__c1='"4 qF"'), "unknown prefix"),
    (changed(passives__c1='"4 kOhm"'), "not in F"),
    (changed(passives__r3="0"), "must be positive"),
    (changed(dvcc1__alpha="{dc = 1.0, poles = []}"), "dvcc1.alpha: missing zeros"),
    (changed(dvcc1__alpha='{dc = 1.0, zeros = [], poles = ["0 Hz"]}'), "0 Hz"),
    (IDEAL + "\n[extra]\n", "unknown extra"),
    (IDEAL.replace("[nodes]", "[nodes"), "parameters"),
])
def test_a_garbled_file_fails_with_its_fault_named(text, words):
    with pytest.raises(model.ParameterError, match=re.escape(words)):
        model.parse(text)


def test_command_prints_the_figures(capsys):
    assert model.main([str(CASES / "model_ideal.toml")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f0_mhz"]) == pytest.approx(F_IDEAL / 1e6, rel=1e-5, abs=0)
    assert float(lines["q"]) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("name", ["model_missing.toml", "model_garbled.toml"])
def test_command_fails_on_a_missing_or_garbled_file(name, capsys):
    assert model.main([str(CASES / name)]) == 1
    assert name in capsys.readouterr().err


# Fits of the block data

FREQ = np.logspace(4, 9, 101)


def one_pole(freq, dc, pole):
    return dc / (1 + 1j * freq / pole)


@pytest.mark.parametrize("dc, pole", [(0.998, 130e6), (1.013, 300e6), (-1.01, 600e6)])
def test_fit_transfer_finds_a_pole(dc, pole):
    found_dc, zeros, poles = fit_transfer(FREQ, one_pole(FREQ, dc, pole), 10e3, 30e6)
    assert found_dc == pytest.approx(dc, rel=1e-9, abs=0)
    assert zeros == [] and poles[0] == pytest.approx(pole, rel=1e-6, abs=0)


def test_fit_transfer_reads_a_lead_as_a_zero():
    found_dc, zeros, poles = fit_transfer(FREQ, 1.002 * (1 + 1j * FREQ / 200e6), 10e3, 30e6)
    assert found_dc == pytest.approx(1.002, rel=1e-9, abs=0)
    assert poles == [] and zeros[0] == pytest.approx(200e6, rel=1e-6, abs=0)


def test_fit_transfer_fails_on_bad_data():
    response = one_pole(FREQ, 1.0, 100e6)
    response[5] = np.nan
    with pytest.raises(MeasureError):
        fit_transfer(FREQ, response, 10e3, 30e6)
    with pytest.raises(MeasureError, match="points"):
        fit_transfer(FREQ, one_pole(FREQ, 1.0, 100e6), 10e3, 12e3)


@pytest.mark.parametrize("white, corner", [(15e-9, 2e6), (4e-12, 300e3), (5e-12, 0.0)])
def test_fit_noise_finds_white_and_corner(white, corner):
    freq = np.logspace(4, 7, 31)
    found_white, found_corner = fit_noise(freq, white * np.sqrt(1 + corner / freq))
    assert found_white == pytest.approx(white, rel=1e-9, abs=0)
    assert found_corner == pytest.approx(corner, rel=1e-9, abs=1e-3)


def test_fit_noise_fails_on_bad_data():
    freq = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError):
        fit_noise(freq, -np.ones(31))
    with pytest.raises(MeasureError):
        fit_noise(freq[:2], np.ones(2))
