import pytest

from charm import figures
from charm.figures import RecordError, log_figures, run_figures


def write_run(root, bench, run, log, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def test_log_figures_known_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "v(x) = 6.500000e-01",
        "vref_end            =  1.198518e+00 from=  8.000000e-05 to=  1.000000e-04",
        "idd_ua = 40.7512",
        "pm_deg = -999",
        "settle_us = 1.2.3",
        "share_out_ua = 6.75707E-05",
        "ok_edges = .5",
    ])
    assert log_figures(text) == [("vref_end", "1.198518e+00"), ("idd_ua", "40.7512"),
                                 ("pm_deg", "-999"), ("share_out_ua", "6.75707E-05"),
                                 ("ok_edges", ".5")]


def test_run_figures_every_log(tmp_path):
    write_run(tmp_path, "tc", "tt", "run.log", "noise\n")
    write_run(tmp_path, "tc", "tt", "post.log", "tc_ppm = 6.7\n")
    write_run(tmp_path, "tc", "tt_sample_2", "post.log", "tc_ppm = 9.1\n")
    write_run(tmp_path, "flow", "tt", "command.log", "setup_slack_ns = 14.2\nhold_slack_ns = 0.19\n")
    runs = run_figures(tmp_path / "spec")
    assert runs == {
        ("flow", "tt"): [("setup_slack_ns", "14.2"), ("hold_slack_ns", "0.19")],
        ("tc", "tt"): [("tc_ppm", "6.7")],
        ("tc", "tt_sample_2"): [("tc_ppm", "9.1")],
    }


def test_main_writes_record(tmp_path):
    write_run(tmp_path, "tc", "tt", "post.log", "tc_ppm = 6.7\n")
    output = tmp_path / "record.txt"
    assert figures.main([str(tmp_path), str(output), "--made-by", "run X at commit abc1234."]) == 0
    lines = output.read_text().splitlines()
    assert "commit abc1234" in lines[1]
    assert lines[-1] == "tc tt tc_ppm 6.7"


@pytest.mark.parametrize("layout, message", [
    ({}, "no such folder"),
    ({"spec": None}, "no run folders"),
    ({"spec/tc/tt/run.sp": ""}, "no log of a run"),
    ({"spec/tc/tt/run.log": "nothing here\n"}, "no run printed a figure"),
])
def test_refuses(tmp_path, capsys, layout, message):
    for name, text in layout.items():
        path = tmp_path / name
        if text is None:
            path.mkdir(parents=True)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    assert figures.main([str(tmp_path), str(tmp_path / "out.txt"), "--made-by", "x"]) != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()
