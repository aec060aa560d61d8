import shutil

import numpy as np
import pytest

from rumba import post
from test_measure import lowpass, step


def run(bench, folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    return code, figures, err


def test_ac_prints_the_pair_and_the_inverting_gain(tmp_path, capsys, monkeypatch):
    freq = np.logspace(4, 8, 161)
    response = lowpass(freq, 3.7e6, 0.97, -10.1e3, fp=80e6)
    np.savetxt(tmp_path / "ac.txt", np.column_stack([freq, response.real, response.imag]))
    code, figures, _ = run("ac", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["f0_mhz"] == pytest.approx(3.7, rel=1e-4)
    assert figures["q"] == pytest.approx(0.97, rel=1e-4)
    assert figures["gain_kohm"] == pytest.approx(10.1, rel=1e-3)


def test_ac_reads_a_non_inverting_filter_as_negative_gain(tmp_path, capsys, monkeypatch):
    freq = np.logspace(4, 8, 161)
    response = lowpass(freq, 3.7e6, 0.97, 10.1e3, fp=80e6)
    np.savetxt(tmp_path / "ac.txt", np.column_stack([freq, response.real, response.imag]))
    code, figures, _ = run("ac", tmp_path, capsys, monkeypatch)
    assert code == 0 and figures["gain_kohm"] == pytest.approx(-10.1, rel=1e-3)


def test_ac_fails_on_a_garbled_file(tmp_path, capsys, monkeypatch, request):
    shutil.copy(request.path.parent / "cases" / "ac_garbled.txt", tmp_path / "ac.txt")
    code, figures, err = run("ac", tmp_path, capsys, monkeypatch)
    assert code == 1 and not figures and "ac.txt" in err


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    for bench in ("ac", "noise", "thd", "wake", "powerup", "supply", "second_wake"):
        code, figures, err = run(bench, tmp_path, capsys, monkeypatch)
        assert code == 1 and not figures and "missing" in err


def test_noise_needs_a_total(tmp_path, capsys, monkeypatch, request):
    shutil.copy(request.path.parent / "cases" / "noise_without_total.txt", tmp_path / "noise.txt")
    code, _, err = run("noise", tmp_path, capsys, monkeypatch)
    assert code == 1 and "onoise_total" in err


def test_noise_sums_the_bias_cell_apart(tmp_path, capsys, monkeypatch):
    (tmp_path / "noise.txt").write_text(
        "onoise_total = 2.0e-04\n"
        "onoise_total_n.xdut.xcore.xbias.xm1.nsg13_hv_nmos = 3.0e-05\n"
        "onoise_total_n.xdut.xcore.xbias.xm1.nsg13_hv_nmos_thermal noise = 3.0e-05\n"
        "onoise_total_n.xdut.xcore.xbias.xm2.nsg13_hv_pmos = 4.0e-05\n"
        "onoise_total_n.xdut.xcore.xdvcc1.xm1.nsg13_hv_nmos = 1.0e-04\n")
    code, figures, _ = run("noise", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(200)
    assert figures["vn_bias_uvrms"] == pytest.approx(50)


def test_noise_counts_each_device_once(tmp_path, capsys, monkeypatch, request):
    # Totals of 20, 40 and 40 uV in the bias cell; their MOS parts would add 32 uV more if counted
    shutil.copy(request.path.parent / "cases" / "noise_device_parts.txt", tmp_path / "noise.txt")
    code, figures, _ = run("noise", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(100, rel=1e-9)
    assert figures["vn_bias_uvrms"] == pytest.approx(60, rel=1e-9)


def test_noise_keeps_the_parts_of_a_device_without_a_total(tmp_path, capsys, monkeypatch):
    (tmp_path / "noise.txt").write_text(
        "onoise_total = 1.0e-04\n"
        "onoise_total_n.xdut.xcore.xbias.xma.nsg13_hv_nmos_flicker = 3.0e-05\n"
        "onoise_total_n.xdut.xcore.xbias.xma.nsg13_hv_nmos_idid = 4.0e-05\n")
    code, figures, _ = run("noise", tmp_path, capsys, monkeypatch)
    assert code == 0 and figures["vn_bias_uvrms"] == pytest.approx(50, rel=1e-9)


def test_noise_fails_on_a_line_it_cannot_read(tmp_path, capsys, monkeypatch):
    (tmp_path / "noise.txt").write_text("onoise_total = 1.0e-04\nonoise_total_n.xdut.xcore.xbias.xma = oops\n")
    code, figures, err = run("noise", tmp_path, capsys, monkeypatch)
    assert code == 1 and not figures and "line 2" in err


def wake_files(folder, settle_50u, settle_1u, ready_at):
    time = np.linspace(0, 5e-6, 50001)
    pd = np.where(time < 1e-6, 1.2, 0.0)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    current = np.full_like(time, 0.9e-3)
    for name, amps, settle in (("50u", 50e-6, settle_50u), ("1u", 1e-6, settle_1u)):
        tau = settle / np.log(100)
        output = step(time, 1e-6, -1e4 * amps, tau)
        np.savetxt(folder / f"wake_{name}.txt", np.column_stack([time, pd, output, ready, current]))


@pytest.mark.parametrize("slow, fast", [("50u", "1u"), ("1u", "50u")])
def test_wake_takes_the_worse_case_in_either_order(tmp_path, capsys, monkeypatch, slow, fast):
    settle = {slow: 1.4e-6, fast: 0.7e-6}
    wake_files(tmp_path, settle["50u"], settle["1u"], ready_at=2.1e-6)
    code, figures, _ = run("wake", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["t_wake_us"] == pytest.approx(1.4, rel=0.02)
    assert figures["ready_margin_us"] == pytest.approx(1.1 - 1.4, abs=0.02)
    assert figures["gain_kohm"] == pytest.approx(10.0, rel=0.01)
    assert figures["idd_ma"] == pytest.approx(0.9)


def test_wake_without_a_pd_edge_fails(tmp_path, capsys, monkeypatch):
    wake_files(tmp_path, 1e-6, 1e-6, ready_at=2.1e-6)
    for name in ("50u", "1u"):
        data = np.loadtxt(tmp_path / f"wake_{name}.txt")
        data[:, 1] = 1.2
        np.savetxt(tmp_path / f"wake_{name}.txt", data)
    code, _, err = run("wake", tmp_path, capsys, monkeypatch)
    assert code == 1 and "PD" in err


def test_thd_from_a_file(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 10e-6, 20001)
    signal = -0.25 + 0.25 * (np.sin(2 * np.pi * 500e3 * time) + 0.01 * np.sin(4 * np.pi * 500e3 * time))
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, signal]))
    code, figures, _ = run("thd", tmp_path, capsys, monkeypatch)
    assert code == 0 and figures["thd_db"] == pytest.approx(-40.0, abs=0.05)


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nokit"]) == 2


def powerup_file(folder, pd_falls):
    time = np.linspace(0, 74e-6, 74001)
    pd = np.where(time < 70e-6, 1.08, 0.0)
    if pd_falls == 2:
        pd = np.where((time > 30e-6) & (time < 31e-6), 0.0, pd)
    ready = np.where(time >= 71.1e-6, 1.08, 0.0)
    output = step(time, 70e-6, -0.01, 0.8e-6 / np.log(100))
    vmid = np.full_like(time, 1.503)
    vdd = np.full_like(time, 3.0)
    np.savetxt(folder / "powerup.txt", np.column_stack([time, pd, output, ready, vmid, vdd]))


def test_powerup_margin_and_mid_rail(tmp_path, capsys, monkeypatch):
    powerup_file(tmp_path, 1)
    code, figures, _ = run("powerup", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["t_wake_us"] == pytest.approx(0.8, rel=0.01)
    assert figures["ready_margin_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["vmid_error_mv"] == pytest.approx(3.0, abs=0.01)


def test_powerup_with_two_pd_edges_fails(tmp_path, capsys, monkeypatch):
    powerup_file(tmp_path, 2)
    code, _, err = run("powerup", tmp_path, capsys, monkeypatch)
    assert code == 1 and "PD falls 2 times" in err


def supply_file(folder, late_settle, dropout_settle, dropout=True):
    # VDDD up at 20 us, PD falling at 80 us, VDDD down from 88 to 108.5 us and back at 108.75 us
    time = np.linspace(0, 117e-6, 117001)
    vddd = np.interp(time, [0, 16e-6, 20e-6, 88e-6, 88.5e-6, 108.5e-6, 109e-6, 117e-6],
                     [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    if not dropout:
        vddd = np.interp(time, [0, 16e-6, 20e-6, 117e-6], [0, 0, 1.2, 1.2])
    pd = np.where(time < 80e-6, np.minimum(vddd, 1.2), 0.0)
    back = 108.75e-6
    ready = np.where((time >= 81.1e-6) & (time < 88.3e-6), 1.2, 0.0)
    ready = np.where(time >= back + 1.3e-6, 1.2, ready)
    output = np.where(time < 88.3e-6, step(time, 80e-6, -0.01, late_settle / np.log(100)), 0.0)
    output = np.where(time >= back, step(time, back, -0.01, dropout_settle / np.log(100)), output)
    np.savetxt(folder / "supply.txt", np.column_stack([time, vddd, pd, output, ready]))


@pytest.mark.parametrize("late, dropout", [(0.8e-6, 1.5e-6), (1.5e-6, 0.8e-6)])
def test_supply_reads_each_wake_in_its_own_part(tmp_path, capsys, monkeypatch, late, dropout):
    supply_file(tmp_path, late, dropout)
    code, figures, _ = run("supply", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["t_wake_late_us"] == pytest.approx(late * 1e6, rel=0.01)
    assert figures["ready_margin_late_us"] == pytest.approx(1.1 - late * 1e6, abs=0.01)
    assert figures["t_wake_dropout_us"] == pytest.approx(dropout * 1e6, rel=0.01)
    assert figures["ready_margin_dropout_us"] == pytest.approx(1.3 - dropout * 1e6, abs=0.01)


def test_supply_without_a_dropout_fails(tmp_path, capsys, monkeypatch):
    supply_file(tmp_path, 0.8e-6, 0.8e-6, dropout=False)
    code, figures, err = run("supply", tmp_path, capsys, monkeypatch)
    assert code == 1 and not figures and "VDDD does not drop" in err


def second_wake_files(folder, pulse_settle, off_settle, off=True):
    # PD falls at 0.5 us, pulses high from 3 to 3.02 us and is high from 9 to 12 us
    time = np.linspace(0, 18e-6, 36001)
    pd = np.where((time < 0.5e-6) | ((time >= 3e-6) & (time < 3.02e-6)), 1.2, 0.0)
    if off:
        pd = np.where((time >= 9e-6) & (time < 12e-6), 1.2, pd)
    ready = np.zeros_like(time)
    for rise, fall in ((1.8e-6, 3e-6), (4.3e-6, 9e-6), (13.3e-6, 18e-6)):
        ready = np.where((time >= rise) & (time < fall), 1.2, ready)
    for name, amps in (("50u", 50e-6), ("1u", 1e-6)):
        output = np.zeros_like(time)
        for start, end, settle in ((0.5e-6, 3e-6, 0.8e-6), (3.02e-6, 9e-6, pulse_settle),
                                   (12e-6, 18.1e-6, off_settle)):
            part = (time >= start) & (time < end)
            output = np.where(part, step(time, start, -1e4 * amps, settle / np.log(100)), output)
        np.savetxt(folder / f"second_wake_{name}.txt", np.column_stack([time, pd, output, ready]))


@pytest.mark.parametrize("pulse, off", [(1.5e-6, 0.9e-6), (0.9e-6, 1.5e-6)])
def test_second_wake_reads_each_wake_from_its_own_pd_fall(tmp_path, capsys, monkeypatch, pulse, off):
    second_wake_files(tmp_path, pulse, off)
    code, figures, _ = run("second_wake", tmp_path, capsys, monkeypatch)
    assert code == 0
    for name in ("50u", "1u"):
        assert figures[f"t_wake_pulse_{name}_us"] == pytest.approx(pulse * 1e6, rel=0.01)
        assert figures[f"ready_margin_pulse_{name}_us"] == pytest.approx(1.28 - pulse * 1e6, abs=0.01)
        assert figures[f"t_wake_off_{name}_us"] == pytest.approx(off * 1e6, rel=0.01)
        assert figures[f"ready_margin_off_{name}_us"] == pytest.approx(1.3 - off * 1e6, abs=0.01)
    assert figures["t_wake_us"] == pytest.approx(1.5, rel=0.01)
    assert figures["ready_margin_us"] == pytest.approx(min(1.28 - pulse * 1e6, 1.3 - off * 1e6), abs=0.01)


def test_second_wake_without_the_long_power_down_fails(tmp_path, capsys, monkeypatch):
    second_wake_files(tmp_path, 0.9e-6, 0.9e-6, off=False)
    code, figures, err = run("second_wake", tmp_path, capsys, monkeypatch)
    assert code == 1 and not figures and "PD falls 2 times" in err
