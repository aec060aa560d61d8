import pytest

from rumba import nodeset


def test_expression_takes_the_nearest_corner():
    text = nodeset.expression({3.3: 1.5, 3.0: 1.4, 3.6: 1.7})
    assert text == "{vdd<3.15?1.4000:(vdd<3.45?1.5000:1.7000)}"


def test_expression_of_one_corner_is_a_number():
    assert nodeset.expression({3.3: 0.01641}) == "0.0164"


def test_listing_keeps_nodes_only():
    text = "\n".join(["vdd = 3.300000e+00", "vout = 1.401600e+00", "n.xdut.xm1.nsg13_lv_nmos#gp = 1.0e+00",
                      "xdut.xcore.a = 1.902900e+00", "vdd#branch = -1.0e-03", "vmirror = 3.3e+00",
                      "Circuit: * run at tt"])
    assert nodeset.read_listing(text) == {"vout": 1.4016, "xdut.xcore.a": 1.9029}


def test_listing_leaves_out_names_of_an_extraction():
    text = "\n".join(["xdut.xcore.xdvcc1.g = 1.0395", "xdut.xcore.xdvcc1.x60.dt = 0.0",
                      "xdut.xcore.xdvcc1.net_13_12_38_98 = 0.0", "xdut.xcore.xmid.xupper1.dt = 0.0"])
    assert nodeset.read_listing(text) == {"xdut.xcore.xdvcc1.g": 1.0395, "xdut.xcore.xmid.xupper1.dt": 0.0}


def test_listing_without_nodes_fails():
    with pytest.raises(nodeset.NodesetError, match="no node voltages"):
        nodeset.read_listing("Circuit: * run at tt\n")


def test_unparsed_value_fails():
    with pytest.raises(nodeset.NodesetError, match="unparsed value"):
        nodeset.read_listing("vout = nan(ind)\n")


def run_folder(tmp_path, deck):
    run = tmp_path / "signoff" / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text("* cells\n")
    (tmp_path / "signoff" / "spice").mkdir()
    (tmp_path / "signoff" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return run


def test_run_with_two_supplies_fails(tmp_path):
    run = run_folder(tmp_path, "* run\n.param vdd=3.0\n.param vdd=3.3\n.control\nop\nac dec 1 1 2\n.endc\n")
    with pytest.raises(nodeset.NodesetError, match="no single value of vdd"):
        nodeset.solve(run)


def test_run_without_op_fails(tmp_path):
    run = run_folder(tmp_path, "* run\n.param vdd=3.3\n.param vddd=1.2\n.control\ntran 1n 2n\n.endc\n")
    with pytest.raises(nodeset.NodesetError, match="no op command"):
        nodeset.solve(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(nodeset.NodesetError, match="no such file"):
        nodeset.solve(tmp_path / "absent")


def listings(runs):
    return {"tt": (3.3, "vout = 1.4016\nxdut.xcore.enh = 3.3\n"),
            "ss": (3.0, "vout = 1.2300\nxdut.xcore.enh = 3.0\n"),
            "ff": (3.6, "vout = 1.5500\nxdut.xcore.enh = 3.6\n"),
            "other": (3.0, "vout = 1.2300\nxdut.xcore.b = 1.2\n")}[runs]


def test_main_writes_one_start_for_each_node(tmp_path, monkeypatch):
    monkeypatch.setattr(nodeset, "solve", listings)
    out = tmp_path / "start.inc"
    assert nodeset.main([str(out), "tt", "ss", "ff", "--source", "a test"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].endswith("in a test.") and ".nodeset" in lines
    assert lines[-2:] == ["+ v(vout)={vdd<3.15?1.2300:(vdd<3.45?1.4016:1.5500)}",
                          "+ v(xdut.xcore.enh)={vdd<3.15?3.0000:(vdd<3.45?3.3000:3.6000)}"]


@pytest.mark.parametrize("runs, message", [(["tt", "ss", "ss"], "a second run at 3.0 V"),
                                           (["tt", "other"], "other nodes than the first run")])
def test_main_refuses_runs_that_do_not_pair(tmp_path, monkeypatch, capsys, runs, message):
    monkeypatch.setattr(nodeset, "solve", listings)
    out = tmp_path / "start.inc"
    assert nodeset.main([str(out), *runs]) == 1
    assert message in capsys.readouterr().err and not out.exists()
