import pytest

from report import FIGURES, ReportError, extracted, figures_of

PRINTED = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(FIGURES)) + "\n"


def test_figures_of_reads_each_printed_figure():
    figures = figures_of(PRINTED, "test")
    assert figures["f0_error_pct"] == 0.5
    assert figures["q"] == len(FIGURES) - 0.5
    assert figures["model_f0_mhz"] != figures["f0_mhz"]


@pytest.mark.parametrize("text", [PRINTED.replace("model_q = 2.5", "model_q = nan2"),
                                  PRINTED.replace("model_q = 2.5", "model_q = nan"),
                                  PRINTED + "error: model: passives: ngspice exited with 1\n",
                                  PRINTED.replace("f0_mhz = 4.5\n", ""), ""])
def test_figures_of_fails_on_a_garbled_or_short_log(text):
    with pytest.raises(ReportError):
        figures_of(text, "test")


def test_extracted_needs_both_dvccs_from_layout(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* dvcc1, extracted by Magic\n.subckt dvcc1 Y\n.ends\n"
                       "* dvcc2, extracted by Magic\n.subckt dvcc2 Y\n.ends\n")
    assert extracted(netlist)
    netlist.write_text("* The cells of bench model\n* dvcc1, extracted by Magic\n.subckt dvcc1 Y\n.ends\n"
                       "* dvcc2, schematic\n.subckt dvcc2 Y\n.ends\n")
    assert not extracted(netlist)
    assert not extracted(tmp_path / "missing.spice")
