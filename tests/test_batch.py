import json
import sys

from rumba.batch import logged_run


def test_exit_code_log_and_record(tmp_path):
    record = logged_run([sys.executable, "-c", "print('ran'); raise SystemExit(3)"], tmp_path / "a.log",
                        tmp_path / "a.json", {"point": "temp_27"})
    assert record["exit_code"] == 3
    assert (tmp_path / "a.log").read_text() == "ran\n"
    assert json.loads((tmp_path / "a.json").read_text()) == record
    assert record["point"] == "temp_27"


def test_a_command_that_cannot_start_has_no_exit_code(tmp_path):
    record = logged_run(["no-such-command-here"], tmp_path / "b.log", tmp_path / "b.json", {})
    assert record["exit_code"] is None
    assert "cannot start no-such-command-here" in (tmp_path / "b.log").read_text()
