from pathlib import Path

import pytest

from charm import mismatch_groups

CASES = Path(__file__).parent / "cases" / "mismatch_groups"


def test_only_our_device_kinds_take_the_switch(tmp_path):
    copy = tmp_path / "models_fet.spice"
    assert mismatch_groups.rewrite_models(CASES / "models_fet.spice", copy) == 1
    text = copy.read_text()
    assert ".subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1 group_mm=1" in text
    assert text.count("MC_MM_SWITCH*group_mm") == 1
    assert "sky130_fd_pr__pfet_01v8  d g s b  mult=1\n" in text


def test_cells_are_tagged_by_group(tmp_path):
    groups = mismatch_groups.rewrite_cells(CASES / "cells.spice", tmp_path / "cells.spice")
    text = (tmp_path / "cells.spice").read_text()
    assert "xmx1 mx g sx VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=14 group_mm={g_core_mirror_x_and_y_units}" in text
    assert "xr1a X r1a VSS sky130_fd_pr__res_high_po w=1 l=20 group_mm={g_core_r1}" in text
    assert "xdx sx VDD VSS charm_core_rdeg unit_mm={g_core_x_and_y_degeneration}" in text
    assert ".subckt charm_core_rdeg a b VSS unit_mm=0" in text
    assert "xu1 a b VSS sky130_fd_pr__res_high_po w=1 l=40 group_mm={unit_mm}" in text
    assert "cw_x X VSS 10f\n" in text
    assert groups["output string R4"] == ["charm_out.xrupper1"]


def test_a_nominal_run_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="not a mismatch sample"):
        mismatch_groups.prepare(CASES / "sample", tmp_path)


def test_a_missing_run_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no run.sp"):
        mismatch_groups.prepare(CASES / "nothing", tmp_path)
