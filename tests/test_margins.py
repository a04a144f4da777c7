import shutil

import pytest

from charm import margins
from charm.margins import buffer_trip, fault_copy, margin_figures
from charm.waveform import WaveformError
from wrdata import CASES, figure_lines, write_table, write_values

OP = {"vdd": 3.3, "vm": 1.1, "vcmp": 0.75, "vx": 0.51, "vy": 0.52, "ve2": 0.47, "cout": 3.25}
NAMES = ["vm_forced", "cout", "buf"]


def test_fault_copy():
    assert fault_copy(1.05, 0.62, 0.64, 0.54, 3.8) == pytest.approx(1.05 * 0.62, rel=1e-12)
    assert fault_copy(1.1, 0.51, 0.52, 0.47, 9.8) == pytest.approx(0.561, rel=1e-12)


@pytest.mark.parametrize("vy", [0.25, 0.125])
def test_fault_copy_refuses(vy):
    # 0.25 V puts the denominator at exactly zero
    with pytest.raises(WaveformError, match="not positive"):
        fault_copy(1.1, 0.5, vy, 0.375, 4.0)


@pytest.mark.parametrize("buf", [[3.3, 3.0, 0.0, 0.0], [0.0, 0.3, 3.3, 3.3]])
def test_buffer_trip(buf):
    assert buffer_trip([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 2.5, 3.0], buf, 1.65) == pytest.approx(1.4)


@pytest.mark.parametrize("buf, count", [([3.3, 3.3, 2.0, 2.0], 0), ([3.3, 0.0, 3.3, 3.3], 2)])
def test_buffer_trip_refuses(buf, count):
    with pytest.raises(WaveformError, match=f"crosses 1.65 V {count} times"):
        buffer_trip([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 2.5, 3.0], buf, 1.65)


def test_margin_figures():
    sweep = [0.0, 0.5, 0.6, 0.7, 1.5]
    cout = [0.2, 0.2, 1.2, 2.2, 3.2]
    buf = [3.3, 3.3, 3.3, 0.3, 0.3]
    figures, missing = margin_figures(OP, sweep, cout, buf, 9.8)
    assert missing is None
    assert figures == pytest.approx({
        "normal_mv": 350.0, "fault_mv": 189.0, "buffer_trip_v": 1.75,
        "comparator_low_v": 0.81, "comparator_high_v": 3.25,
        "low_clearance_mv": 940.0, "high_clearance_mv": 1500.0,
    }, abs=1e-9)


def test_margin_figures_without_trip():
    # A threshold above the normal copy keeps the comparator low and the buffer high:
    # the margins are still given, one of them negative, and the buffer figures are not.
    op = dict(OP, vcmp=1.3)
    sweep = [0.0, 0.5, 0.6, 0.7, 1.5]
    figures, missing = margin_figures(op, sweep, [0.0] * 5, [3.3] * 5, 9.8)
    assert figures == pytest.approx({"normal_mv": -200.0, "fault_mv": 739.0}, abs=1e-9)
    assert "crosses 1.65 V 0 times" in missing


@pytest.mark.parametrize("sweep, message", [
    ([0.0], "1 point"),
    ([0.0, 0.0, 1.5], "does not rise"),
    ([0.0, 0.3, 0.5], "outside the sweep"),
])
def test_margin_figures_refuses(sweep, message):
    with pytest.raises(WaveformError, match=message):
        margin_figures(OP, sweep, [0.2] * len(sweep), [3.3] * len(sweep), 9.8)


def test_main(capsys):
    assert margins.main(["--dir", str(CASES / "margins"), "--r2-over-r1", "9.8"]) == 0
    lines = figure_lines(capsys.readouterr().out)
    assert [name for name, _ in lines] == ["normal_mv", "fault_mv", "buffer_trip_v",
                                           "comparator_low_v", "comparator_high_v",
                                           "low_clearance_mv", "high_clearance_mv"]
    assert [number for _, number in lines] == pytest.approx(
        [350.0, 189.0, 1.75, 0.81, 3.25, 940.0, 1500.0], abs=1e-6)


def test_main_ratio(capsys):
    assert margins.main(["--dir", str(CASES / "margins"), "--r2-over-r1", "4.9"]) == 0
    figures = dict(figure_lines(capsys.readouterr().out))
    copy = 0.561 / 0.755
    assert figures["fault_mv"] == pytest.approx((0.75 - copy) * 1000, abs=1e-4)
    assert figures["low_clearance_mv"] == pytest.approx((1.75 - 2.2 - 10 * (copy - 0.7)) * 1000,
                                                        abs=1e-4)


@pytest.fixture
def folder(tmp_path):
    for path in (CASES / "margins").iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def refused(folder, capsys, message, ratio="9.8"):
    assert margins.main(["--dir", str(folder), "--r2-over-r1", ratio]) != 0
    output = capsys.readouterr()
    assert figure_lines(output.out) == []
    assert message in output.err


@pytest.mark.parametrize("name", ["margins_op.txt", "comparator.txt"])
def test_main_missing(folder, capsys, name):
    (folder / name).unlink()
    refused(folder, capsys, f"{name}: no such file")


def test_main_garbled_values(folder, capsys):
    (folder / "margins_op.txt").write_text("vdd = 3.3\nvm 1.1\n")
    refused(folder, capsys, "margins_op.txt:2: cannot read 'vm 1.1'")


def test_main_garbled_sweep(folder, capsys):
    path = folder / "comparator.txt"
    path.write_text(path.read_text().replace("2.2000000e+00", "2.2000000e+0O"))
    refused(folder, capsys, "'2.2000000e+0O' is not a number")


def test_main_partial_values(folder, capsys):
    write_values(folder / "margins_op.txt", {name: OP[name] for name in OP if name != "ve2"})
    refused(folder, capsys, "no value 've2'")


def test_main_partial_sweep(folder, capsys):
    write_table(folder / "comparator.txt", ["vm_forced", "cout"], [(0.0, 0.2), (1.5, 3.2)])
    refused(folder, capsys, "no column 'buf'")


def test_main_truncated_sweep(folder, capsys):
    path = folder / "comparator.txt"
    path.write_text(path.read_text() + " 1.6000000e+00  3.2000000e+00\n")
    refused(folder, capsys, "comparator.txt:18: 2 fields, header has 3")


@pytest.mark.parametrize("ratio", ["0", "-9.8", "nan"])
def test_main_bad_ratio(folder, capsys, ratio):
    refused(folder, capsys, "--r2-over-r1 must be positive", ratio)


def test_main_no_ratio(folder):
    with pytest.raises(SystemExit) as stop:
        margins.main(["--dir", str(folder)])
    assert stop.value.code != 0


def test_main_denominator(folder, capsys):
    write_values(folder / "margins_op.txt", {**OP, "vy": 0.41})
    refused(folder, capsys, "not positive")


def test_main_buffer_never_trips(folder, capsys):
    # the margins are printed, the buffer figures are left out for their rows to fail
    write_table(folder / "comparator.txt", NAMES, [(0.0, 0.2, 3.3), (1.5, 3.2, 3.3)])
    assert margins.main(["--dir", str(folder), "--r2-over-r1", "9.8"]) == 0
    output = capsys.readouterr()
    assert dict(figure_lines(output.out)) == pytest.approx({"normal_mv": 350.0, "fault_mv": 189.0},
                                                           abs=1e-6)
    assert "no buffer or clearance figures" in output.err
    assert "crosses 1.65 V 0 times" in output.err
