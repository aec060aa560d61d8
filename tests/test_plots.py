from rumba import plots


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), "no run", "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_q_samples_without_a_corner_fail(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nq_mismatch,tt sample 1,0.98,,schematic\n")
    try:
        plots.q_mismatch(spec, "test", tmp_path)
    except plots.MeasureError as error:
        assert "ss_cold" in str(error)
    else:
        raise AssertionError("a corner without samples was plotted")


def test_noise_without_a_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt temp=27,228.0,uVrms,schematic\n")
    try:
        plots.noise_density(spec, "test", tmp_path)
    except plots.MeasureError as error:
        assert "ss_cold" in str(error)
    else:
        raise AssertionError("a corner without noise points was plotted")
