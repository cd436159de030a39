"""Plot label tests"""

import pytest

from squelchtap import measure, plot


def test_views_name_extracted_schematic_and_logic(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n* pg_output, extracted by Magic\n"
                                          ".subckt pg_output a\n.ends\n* pg_bias\n.subckt pg_bias a\n.ends\n"
                                          "* sequencer\n.subckt sequencer a\n.ends\n")
    assert plot.views(tmp_path) == "pg_output extracted; pg_bias schematic; sequencer synthesized"


def test_views_fail_without_a_netlist(tmp_path):
    with pytest.raises(measure.MeasureError, match="no cell netlist"):
        plot.views(tmp_path)
