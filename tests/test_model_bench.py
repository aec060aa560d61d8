from pathlib import Path

import numpy as np
import pytest

from rumba import model, model_bench
from rumba.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F0 = model_bench.F_MEASURE
W0 = 2 * np.pi * F0


def write(path, freq, *vectors, complex_data=True):
    columns = [freq]
    for vector in vectors:
        vector = np.broadcast_to(np.asarray(vector), np.shape(freq))
        columns += [vector.real, vector.imag] if complex_data else [vector.real]
    np.savetxt(path, np.column_stack(columns))


# A DVCC1 with known parts: the follower, its X node, and three Z outputs
BLOCK = {"alpha": (0.998, 130e6), "r_x": 190.0, "c_node": 110e-15, "c_xs": 5e-15, "c_y": 6e-15, "r": 10e3,
         "c_end": 2.8e-15, "z1": (1.005, 1.4e9, 4.4e6, 57e-15), "z2": (1.002, 1.5e9, 4.2e6, 55e-15),
         "zn": (1.013, 300e6, 13e6, 39e-15)}


def one_pole(freq, dc, pole):
    return dc / (1 + 1j * freq / pole)


def write_block(folder):
    freq = np.logspace(4, 9, 101)
    s = 2j * np.pi * freq
    rppd = 1 / BLOCK["r"] + s * BLOCK["c_end"]
    load = rppd + s * (BLOCK["c_node"] + BLOCK["c_xs"])
    v_x = one_pole(freq, *BLOCK["alpha"]) / (1 + BLOCK["r_x"] * load)
    i_x = v_x * load
    currents = [sign * one_pole(freq, *BLOCK[z][:2]) * i_x for z, sign in (("z1", 1), ("z2", 1), ("zn", -1))]
    write(folder / "dvcc1_closed.txt", freq, np.ones_like(s), v_x, v_x * rppd, -s * BLOCK["c_xs"] * v_x,
          s * BLOCK["c_y"], *currents)

    # 1 A into X at 1 kHz
    s_low = 2j * np.pi * 1e3
    load_low = 1 / BLOCK["r"] + s_low * (BLOCK["c_end"] + BLOCK["c_node"] + BLOCK["c_xs"])
    v_low = BLOCK["r_x"] / (1 + BLOCK["r_x"] * load_low)
    write(folder / "dvcc1_xres.txt", np.array([1e3]), v_low, v_low * (1 / BLOCK["r"] + s_low * BLOCK["c_end"]),
          -s_low * BLOCK["c_xs"] * v_low)

    # broken copy: its X node with a little output conductance, and its rppd's current into the probe source
    rppd_f0 = 1 / BLOCK["r"] + 1j * W0 * BLOCK["c_end"]
    write(folder / "dvcc1_xcopy.txt", np.array([F0]), 1 / (rppd_f0 + 2e-7 + 1j * W0 * BLOCK["c_node"]), -rppd_f0)

    for z, name in (("z1", "zp1"), ("z2", "zp2"), ("zn", "zn")):
        _, _, r_z, c_z = BLOCK[z]
        write(folder / f"dvcc1_{name}_low.txt", np.array([1e3]), -(1 / r_z + 2j * np.pi * 1e3 * c_z))
        write(folder / f"dvcc1_{name}_f0.txt", np.array([F0]), -(1 / r_z + 1j * W0 * c_z))


def test_dvcc_figures_give_back_the_parts(tmp_path):
    write_block(tmp_path)
    figures = model_bench.dvcc_figures(tmp_path, "dvcc1")
    dc, zeros, poles = figures["alpha"]
    assert dc == pytest.approx(0.998, rel=1e-6, abs=0) and zeros == [] and poles[0] == pytest.approx(130e6, rel=1e-4, abs=0)
    assert figures["r_x"] == pytest.approx(190.0, rel=1e-6, abs=0)
    assert figures["c_x"] == pytest.approx(115e-15, rel=1e-4, abs=0)
    assert figures["c_y"] == pytest.approx(6e-15, rel=1e-6, abs=0)
    for z in ("z1", "z2", "zn"):
        dc, pole, r_z, c_z = BLOCK[z]
        assert figures[z]["beta"][0] == pytest.approx(dc, rel=1e-6, abs=0)
        assert figures[z]["beta"][2][0] == pytest.approx(pole, rel=1e-3, abs=0)
        assert figures[z]["r_z"] == pytest.approx(r_z, rel=1e-6, abs=0)
        assert figures[z]["c_z"] == pytest.approx(c_z, rel=1e-6, abs=0)


def test_dvcc_figures_fail_on_a_missing_or_short_file(tmp_path):
    write_block(tmp_path)
    (tmp_path / "dvcc1_zn_f0.txt").unlink()
    with pytest.raises(MeasureError, match="dvcc1_zn_f0.txt is missing"):
        model_bench.dvcc_figures(tmp_path, "dvcc1")
    write_block(tmp_path)
    data = np.loadtxt(tmp_path / "dvcc1_closed.txt")
    np.savetxt(tmp_path / "dvcc1_closed.txt", data[:, :-2])
    with pytest.raises(MeasureError, match="columns"):
        model_bench.dvcc_figures(tmp_path, "dvcc1")


# Noise of the same DVCC1, from known sources

NOISE = {"input": (15e-9, 2e6), "x": (2.5e-12, 1e6), "zp1": (4e-12, 3e6), "zp2": (3e-12, 2e6), "zn": (5e-12, 4e6)}


def density(freq, white, corner):
    return white**2 * (1 + corner / freq)


def write_noise(folder, figures, independent=False):
    """With independent, the two Z+ outputs share no noise, which no DVCC with one X stage can give."""
    freq = np.logspace(4, 7, 31)
    s = 2j * np.pi * freq
    load = 1 / BLOCK["r"] + s * figures["c_x"]
    follower = model.Transfer(*figures["alpha"])(s) / (1 + figures["r_x"] * load)
    v_x = np.abs(follower) ** 2 * density(freq, *NOISE["input"])
    copied = np.abs(load) ** 2 * v_x + density(freq, *NOISE["x"])
    beta = {name: model.Transfer(*figures[model_bench.Z_NAMES[name]]["beta"])(s) for name in ("zp1", "zp2", "zn")}
    outputs = {name: np.abs(beta[name]) ** 2 * copied + density(freq, *NOISE[name]) for name in beta}
    pair = np.abs(beta["zp1"] + beta["zp2"]) ** 2 * copied + density(freq, *NOISE["zp1"]) + \
        density(freq, *NOISE["zp2"])
    if independent:
        pair = outputs["zp1"] + outputs["zp2"]
    write(folder / "dvcc1_x_noise.txt", freq, np.sqrt(v_x), complex_data=False)
    write(folder / "dvcc1_pair_noise.txt", freq, np.sqrt(pair), complex_data=False)
    for name, power in outputs.items():
        write(folder / f"dvcc1_{name}_noise.txt", freq, np.sqrt(power), complex_data=False)


def test_noise_figures_split_input_x_stage_and_own_noise(tmp_path):
    write_block(tmp_path)
    figures = model_bench.dvcc_figures(tmp_path, "dvcc1")
    write_noise(tmp_path, figures)
    model_bench.noise_figures(tmp_path, "dvcc1", figures, BLOCK["r"])
    assert (figures["noise"], figures["noise_corner"]) == pytest.approx(NOISE["input"], rel=1e-6, abs=0)
    assert (figures["x_noise"], figures["x_noise_corner"]) == pytest.approx(NOISE["x"], rel=1e-6, abs=0)
    for name in ("zp1", "zp2", "zn"):
        part = figures[model_bench.Z_NAMES[name]]
        assert (part["noise"], part["noise_corner"]) == pytest.approx(NOISE[name], rel=1e-6, abs=0)


def test_noise_figures_fail_when_the_pair_shares_too_little(tmp_path):
    write_block(tmp_path)
    figures = model_bench.dvcc_figures(tmp_path, "dvcc1")
    write_noise(tmp_path, figures, independent=True)
    with pytest.raises(MeasureError, match="share less noise"):
        model_bench.noise_figures(tmp_path, "dvcc1", figures, BLOCK["r"])


def test_noise_figures_fail_on_unequal_grids(tmp_path):
    write_block(tmp_path)
    figures = model_bench.dvcc_figures(tmp_path, "dvcc1")
    write_noise(tmp_path, figures)
    data = np.loadtxt(tmp_path / "dvcc1_zn_noise.txt")
    np.savetxt(tmp_path / "dvcc1_zn_noise.txt", data[1:])
    with pytest.raises(MeasureError, match="grid"):
        model_bench.noise_figures(tmp_path, "dvcc1", figures, BLOCK["r"])


# Passives and the hold cell

def test_passive_figures_read_each_part(tmp_path):
    (tmp_path / "resistance.txt").write_text("resistance = 1.0100000000e+04\n")
    write(tmp_path / "passives.txt", np.array([F0]), -(1e-4 + 1j * W0 * 2.8e-15), -1j * W0 * 4.1e-12)
    for node, capacitance in (("a", 265e-15), ("b", 6e-15), ("out", 5e-15)):
        write(tmp_path / f"hold_{node}.txt", np.array([F0]), -(2e-7 + 1j * W0 * capacitance))
    figures = model_bench.passive_figures(tmp_path)
    assert figures["r"] == 10.1e3
    assert figures["r_end_capacitance"] == pytest.approx(2.8e-15, rel=1e-9, abs=0)
    assert figures["c"] == pytest.approx(4.1e-12, rel=1e-9, abs=0)
    assert figures["hold_a_capacitance"] == pytest.approx(265e-15, rel=1e-9, abs=0)
    assert figures["hold_b_capacitance"] == pytest.approx(6e-15, rel=1e-9, abs=0)
    assert figures["hold_a_resistance"] == pytest.approx(5e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", "resistance = nan\n", "resistance = ten\n", "other = 1\n"])
def test_printed_value_fails_without_a_number(tmp_path, text):
    (tmp_path / "resistance.txt").write_text(text)
    with pytest.raises(MeasureError):
        model_bench.printed_value(tmp_path / "resistance.txt", "resistance")


# Netlists

@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("0.2p", 0.2e-12), ("10meg", 10e6), ("1m", 1e-3),
                                         ("4.5", 4.5), ("2e-3u", 2e-9), ("20fF", 20e-15)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_spice_number_refuses_garble():
    with pytest.raises(MeasureError):
        model_bench.spice_number("3..0f")


def test_wire_loads_place_each_wire_on_its_node():
    loads = model_bench.wire_loads(CASES / "model_wires.spice")
    assert loads == pytest.approx({"a": 55e-15, "b": 30e-15, "vout": 40e-15, "x1": 10e-15, "x2": 12e-15},
                                  rel=1e-12, abs=0)


def test_wire_loads_refuse_a_wire_the_model_cannot_place(tmp_path):
    text = (CASES / "model_wires.spice").read_text().replace("Cwire_x2 X2 VSS 12f", "Cwire_g X2 VDD 12f")
    (tmp_path / "wires.spice").write_text(text)
    with pytest.raises(MeasureError, match="cwire_g"):
        model_bench.wire_loads(tmp_path / "wires.spice")


def test_adc_load_reads_the_fixture():
    assert model_bench.adc_load(CASES / "model_wires.spice") == pytest.approx(0.2e-12, rel=1e-12, abs=0)


def test_adc_load_to_ground_is_refused(tmp_path):
    text = (CASES / "model_wires.spice").read_text().replace("CADC_OUT VOUT VMID", "CADC_OUT VOUT VSS")
    (tmp_path / "wires.spice").write_text(text)
    with pytest.raises(MeasureError, match="CADC_OUT"):
        model_bench.adc_load(tmp_path / "wires.spice")


# Parameter file

def test_parameter_text_reads_back(tmp_path):
    write_block(tmp_path)
    figures = model_bench.dvcc_figures(tmp_path, "dvcc1")
    write_noise(tmp_path, figures)
    model_bench.noise_figures(tmp_path, "dvcc1", figures, BLOCK["r"])
    second = {**figures, "x_noise": 0.0, "x_noise_corner": 0.0, "zn": figures["zn"]}
    passives = {"r": 10.1e3, "c": 4.1e-12, "r_end_capacitance": 2.8e-15, "hold_a_capacitance": 215e-15,
                "hold_a_resistance": 5e6, "hold_b_capacitance": 6e-15, "hold_b_resistance": 2e11,
                "hold_out_capacitance": 6e-15, "hold_out_resistance": 2e11}
    wires = {"a": 50e-15, "b": 30e-15, "vout": 40e-15, "x1": 10e-15, "x2": 10e-15}
    text = model_bench.parameter_text("tt", -40.0, passives, wires, 0.2e-12, {"dvcc1": figures, "dvcc2": second})
    parameters = model.parse(text)
    assert parameters["temperature"] == -40.0
    assert parameters["passives"]["r2"] == pytest.approx(10.1e3, rel=1e-6, abs=0)
    assert parameters["nodes"]["a_capacitance"] == pytest.approx(265e-15, rel=1e-6, abs=0)
    assert parameters["dvcc1"]["alpha"].poles[0] == pytest.approx(130e6, rel=1e-4, abs=0)
    assert parameters["dvcc1"]["zn"]["noise"] == pytest.approx(5e-12, rel=1e-5, abs=0)
    assert parameters["dvcc2"]["zn"]["r_z"] == pytest.approx(13e6, rel=1e-6, abs=0)
