import pytest

from charm import tc
from charm.tc import box_figures, tc_figures
from charm.waveform import WaveformError
from wrdata import CASES, figure_lines, write_table

GRID = list(range(-40, 130, 5))
NAMES = ["temp-sweep", "vref"]


def parabola(curvature, vertex, peak=1.2):
    return [peak + curvature * (t - vertex) ** 2 for t in GRID]


def expected(curvature, vertex, spread, peak=1.2):
    # The chord from 25 to 30 C lies 2 x 3 curvature off the parabola at 27 C
    room = peak + curvature * ((27 - vertex) ** 2 + 6)
    return {"tc_ppm": spread / (room * 165) * 1e6, "vref_27c_v": room}


@pytest.mark.parametrize("curvature, vertex, extreme_c", [
    (-1e-7, 40, 125),
    (-1e-7, 85, -40),
    (1e-7, 60, -40),
    (1e-7, 10, 125),
])
def test_box_parabola(curvature, vertex, extreme_c):
    figures = box_figures(GRID, parabola(curvature, vertex))
    spread = abs(curvature) * (extreme_c - vertex) ** 2
    assert figures["tc_ppm"] == pytest.approx(expected(curvature, vertex, spread)["tc_ppm"],
                                              rel=1e-9)
    assert figures["vref_27c_v"] == pytest.approx(expected(curvature, vertex, spread)["vref_27c_v"],
                                                  rel=1e-12)
    edge = 1.2 + curvature * (extreme_c - vertex) ** 2
    assert (figures["vref_min_v"], figures["vref_max_v"]) == pytest.approx(
        (edge, 1.2) if curvature < 0 else (1.2, edge), rel=1e-12)


def test_box_line():
    # 100 ppm/C about 27 C, so VREF at 27 C is exactly 1.2 V
    vref = [1.2 * (1 + 100e-6 * (t - 27)) for t in GRID]
    figures = box_figures(GRID, vref)
    assert figures["tc_ppm"] == pytest.approx(100.0, rel=1e-9)
    assert figures["vref_27c_v"] == pytest.approx(1.2, rel=1e-12)


def test_box_ends_within_tolerance():
    temperatures = [-40.4, 27.0, 125.3]
    figures = box_figures(temperatures, [1.0, 1.1, 1.3])
    assert figures["tc_ppm"] == pytest.approx(0.3 / (1.1 * 165.7) * 1e6, rel=1e-9)


@pytest.mark.parametrize("temperatures, message", [
    ([-40.0, 125.0], "2 point"),
    ([-40.0, 30.0, 30.0, 125.0], "does not rise from 30 to 30"),
    ([-40.0, 60.0, 30.0, 125.0], "does not rise from 60 to 30"),
    ([30.0, 60.0, 125.0], "does not cover 27"),
    ([-40.0, 27.0, 120.0], "not from -40 to 125"),
    ([-35.0, 27.0, 125.0], "not from -40 to 125"),
    ([-41.0, 27.0, 125.0], "not from -40 to 125"),
    ([-40.0, 27.0, 125.6], "not from -40 to 125"),
])
def test_box_refuses(temperatures, message):
    with pytest.raises(WaveformError, match=message):
        box_figures(temperatures, [1.2] * len(temperatures))


def test_box_refuses_non_positive_vref():
    with pytest.raises(WaveformError, match="VREF at 27 C is 0"):
        box_figures([-40.0, 27.0, 125.0], [0.1, 0.0, 0.1])


def test_tc_figures_case():
    figures = tc_figures(CASES / "tc" / "tc.txt")
    assert figures["tc_ppm"] == pytest.approx(7225e-7 / ((1.2 - 175e-7) * 165) * 1e6, rel=1e-9)


def test_main(capsys):
    assert tc.main(["--dir", str(CASES / "tc")]) == 0
    lines = figure_lines(capsys.readouterr().out)
    assert [name for name, _ in lines] == ["tc_ppm", "vref_27c_v", "vref_min_v", "vref_max_v",
                                           "tc_plain_ppm", "vref_plain_27c_v",
                                           "lift_27c_mv", "lift_125c_mv"]
    assert lines[0][1] == pytest.approx(3.64904, abs=6e-5)
    assert [number for _, number in lines[1:4]] == pytest.approx(
        [1.1999825, 1.1992775, 1.2], abs=1e-7)

    # plain case: 1.2 V less 4e-7 V/C2 about 15 C, so 4.84 mV below the peak at 125 C
    assert lines[4][1] == pytest.approx(4.84e-3 / (1.19994 * 165) * 1e6, abs=6e-5)
    assert lines[5][1] == pytest.approx(1.19994, abs=1e-7)
    assert lines[6][1] == pytest.approx(0.0425, abs=1e-4)
    assert lines[7][1] == pytest.approx(4.1175, abs=1e-4)


def test_main_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "tc"))
    assert tc.main([]) == 0
    assert figure_lines(capsys.readouterr().out)[0][0] == "tc_ppm"


def refused(tmp_path, capsys, message):
    assert tc.main(["--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert figure_lines(output.out) == []
    assert message in output.err


def test_main_missing(tmp_path, capsys):
    refused(tmp_path, capsys, "tc.txt: no such file")


def test_main_missing_plain(tmp_path, capsys):
    (tmp_path / "tc.txt").write_text((CASES / "tc" / "tc.txt").read_text())
    refused(tmp_path, capsys, "tc_plain.txt: no such file")


def test_main_plain_other_temperatures(tmp_path, capsys):
    (tmp_path / "tc.txt").write_text((CASES / "tc" / "tc.txt").read_text())
    write_table(tmp_path / "tc_plain.txt", NAMES,
                [(t + (0.2 if t == 60 else 0), 1.2) for t in GRID])
    refused(tmp_path, capsys, "temperatures differ")


def test_main_empty(tmp_path, capsys):
    (tmp_path / "tc.txt").write_text("")
    refused(tmp_path, capsys, "no data rows")


def test_main_garbled(tmp_path, capsys):
    text = (CASES / "tc" / "tc.txt").read_text()
    (tmp_path / "tc.txt").write_text(text.replace("1.1999100e+00", "1.19991OOe+00"))
    refused(tmp_path, capsys, "'1.19991OOe+00' is not a number")


def test_main_missing_column(tmp_path, capsys):
    write_table(tmp_path / "tc.txt", ["temp-sweep", "v(vref)"], zip(GRID, parabola(-1e-7, 40)))
    refused(tmp_path, capsys, "no column 'vref'")


def test_main_short_sweep(tmp_path, capsys):
    write_table(tmp_path / "tc.txt", NAMES, [(-40, 1.2), (125, 1.2)])
    refused(tmp_path, capsys, "tc.txt: temperature has 2 point(s), need at least 3")


def test_main_falling_temperature(tmp_path, capsys):
    write_table(tmp_path / "tc.txt", NAMES, zip(reversed(GRID), parabola(-1e-7, 40)))
    refused(tmp_path, capsys, "does not rise")


def test_main_no_room_temperature(tmp_path, capsys):
    write_table(tmp_path / "tc.txt", NAMES, [(30, 1.2), (80, 1.2), (125, 1.2)])
    refused(tmp_path, capsys, "does not cover 27 C")


def test_main_short_range(tmp_path, capsys):
    write_table(tmp_path / "tc.txt", NAMES, zip(GRID[:-1], parabola(-1e-7, 40)))
    refused(tmp_path, capsys, "runs from -40 to 120 C")
