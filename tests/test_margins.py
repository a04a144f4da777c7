import shutil

import pytest

from charm import margins
from charm.margins import buffer_trip, fault_copy, margin_figures, r2_share, weak_state_figures
from charm.waveform import WaveformError
from wrdata import CASES, figure_lines, write_table, write_values

OP = {"vdd": 3.3, "vm": 1.1, "vcmp": 0.75, "vx": 0.51, "vy": 0.52, "ve2": 0.47, "cout": 3.25}
SHARE = 0.51
NAMES = ["vm_forced", "cout", "buf"]


def test_r2_share():
    # 0.297 uA at 0.1 V puts 2.05 uA in R2 at 0.6916 V, out of 3.636 uA in the X leg
    assert r2_share(0.6916, 3.636e-6, 0.1, 0.2968e-6) == pytest.approx(
        0.2968 * 6.916 / 3.636, rel=1e-12)
    assert r2_share(0.51, 4e-6, 0.1, 0.4e-6) == pytest.approx(SHARE, rel=1e-12)


def test_r2_share_follows_the_sample():
    # an R2 1% low takes 1% more current at the same X, and the pnp current stays
    nominal = r2_share(0.6916, 3.636e-6, 0.1, 0.2968e-6)
    low_r2 = r2_share(0.6916, 3.636e-6 + 0.01 * 2.0527e-6, 0.1, 1.01 * 0.2968e-6)
    assert low_r2 > nominal
    assert fault_copy(1.05, low_r2) == pytest.approx(
        1.05 * 1.01 * 2.0527 / (3.636 + 0.01 * 2.0527), rel=1e-4)


@pytest.mark.parametrize("values, message", [
    ((0.69, 3.6e-6, 0.1, 0.0), "must give positive"),
    ((0.69, -3.6e-6, 0.1, 0.3e-6), "must give positive"),
    ((0.69, 3.6e-6, 0.0, 0.3e-6), "must give positive"),
    ((float("nan"), 3.6e-6, 0.1, 0.3e-6), "must give positive"),
    ((0.69, 2.0e-6, 0.1, 0.3e-6), "not less than all of it"),
])
def test_r2_share_refuses(values, message):
    with pytest.raises(WaveformError, match=message):
        r2_share(*values)


def test_fault_copy():
    assert fault_copy(1.1, SHARE) == pytest.approx(0.561, rel=1e-12)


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
    figures, missing = margin_figures(OP, SHARE, sweep, cout, buf)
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
    figures, missing = margin_figures(op, SHARE, sweep, [0.0] * 5, [3.3] * 5)
    assert figures == pytest.approx({"normal_mv": -200.0, "fault_mv": 739.0}, abs=1e-9)
    assert "crosses 1.65 V 0 times" in missing


@pytest.mark.parametrize("sweep, message", [
    ([0.0], "1 point"),
    ([0.0, 0.0, 1.5], "does not rise"),
    ([0.0, 0.3, 0.5], "outside the sweep"),
])
def test_margin_figures_refuses(sweep, message):
    with pytest.raises(WaveformError, match=message):
        margin_figures(OP, SHARE, sweep, [0.2] * len(sweep), [3.3] * len(sweep))


def test_main(capsys):
    assert margins.main(["--dir", str(CASES / "margins")]) == 0
    lines = figure_lines(capsys.readouterr().out)
    assert [name for name, _ in lines] == ["normal_mv", "fault_mv", "buffer_trip_v",
                                           "comparator_low_v", "comparator_high_v",
                                           "low_clearance_mv", "high_clearance_mv"]
    assert [number for _, number in lines] == pytest.approx(
        [350.0, 189.0, 1.75, 0.81, 3.25, 940.0, 1500.0], abs=1e-6)


def test_main_currents(folder, capsys):
    write_values(folder / "x_leg.txt", {"vx_leg": 0.51, "ix_leg": 5.1e-6})
    write_values(folder / "x_low.txt", {"vx_low": 0.1, "ix_low": 0.5e-6})
    assert margins.main(["--dir", str(folder)]) == 0
    figures = dict(figure_lines(capsys.readouterr().out))
    copy = 1.1 * 0.5
    assert figures["fault_mv"] == pytest.approx((0.75 - copy) * 1000, abs=1e-4)
    assert figures["low_clearance_mv"] == pytest.approx((1.75 - 0.2 - 10 * (copy - 0.5)) * 1000,
                                                        abs=1e-4)


@pytest.fixture
def folder(tmp_path):
    for path in (CASES / "margins").iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def refused(folder, capsys, message):
    assert margins.main(["--dir", str(folder)]) != 0
    output = capsys.readouterr()
    assert figure_lines(output.out) == []
    assert message in output.err


@pytest.mark.parametrize("name", ["margins_op.txt", "comparator.txt", "x_leg.txt", "x_low.txt"])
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
    write_values(folder / "margins_op.txt", {name: OP[name] for name in OP if name != "cout"})
    refused(folder, capsys, "no value 'cout'")
    write_values(folder / "margins_op.txt", OP)
    write_values(folder / "x_low.txt", {"vx_low": 0.1})
    refused(folder, capsys, "no value 'ix_low'")


def test_main_partial_sweep(folder, capsys):
    write_table(folder / "comparator.txt", ["vm_forced", "cout"], [(0.0, 0.2), (1.5, 3.2)])
    refused(folder, capsys, "no column 'buf'")


def test_main_truncated_sweep(folder, capsys):
    path = folder / "comparator.txt"
    path.write_text(path.read_text() + " 1.6000000e+00  3.2000000e+00\n")
    refused(folder, capsys, "comparator.txt:18: 2 fields, header has 3")


def test_main_current_not_positive(folder, capsys):
    write_values(folder / "x_leg.txt", {"vx_leg": 0.51, "ix_leg": -1e-9})
    refused(folder, capsys, "must give positive")


def test_main_old_ratio_option(folder):
    with pytest.raises(SystemExit) as stop:
        margins.main(["--dir", str(folder), "--r2-over-r1", "9.8"])
    assert stop.value.code != 0


def test_main_buffer_never_trips(folder, capsys):
    # the margins are printed, the buffer figures are left out for their rows to fail
    write_table(folder / "comparator.txt", NAMES, [(0.0, 0.2, 3.3), (1.5, 3.2, 3.3)])
    assert margins.main(["--dir", str(folder)]) == 0
    output = capsys.readouterr()
    assert dict(figure_lines(output.out)) == pytest.approx({"normal_mv": 350.0, "fault_mv": 189.0},
                                                           abs=1e-6)
    assert "no buffer or clearance figures" in output.err
    assert "crosses 1.65 V 0 times" in output.err


# weak-state probe

NORMAL = {"vx": 0.69, "vm": 1.05, "vcmp": 0.765, "vref": 1.2, "iq1": 1.58e-6}
WEAK_NAMES = ["time", "x", "xcore.vm", "xcore.vcmp", "iq1"]
BOUND = 1.05 * SHARE


def settled_weak(x=0.277, vm=0.2372, iq1=1e-9, length=400e-6):
    times = [0.0, length - 30e-6, length - 20e-6, length - 10e-6, length]
    return (times, [0.0, x - 0.0003, x - 0.0002, x - 0.0001, x],
            [0.0, vm - 0.0002, vm - 0.0001, vm, vm], [0.765] * 5, [0.0, iq1, iq1, iq1, iq1])


def test_weak_state_figures():
    figures = weak_state_figures(NORMAL, SHARE, *settled_weak())
    assert figures == pytest.approx({
        "bound_v": BOUND, "weak_vx_v": 0.277, "weak_vm_v": 0.2372, "weak_q1_na": 1.0,
        "below_bound_mv": (BOUND - 0.2372) * 1000, "below_threshold_mv": 527.8,
    }, abs=1e-9)


@pytest.mark.parametrize("normal, weak, message", [
    ({"vref": 0.35}, {}, "normal state has VREF 0.35 V"),
    ({}, {"x": 0.7}, "not a weak state: X at 0.7 V"),
    ({}, {"iq1": 2e-8}, "Q1 at 20 nA"),
    ({}, {"length": 40e-6}, "shorter than 50 us"),
])
def test_weak_state_figures_refuses(normal, weak, message):
    with pytest.raises(WaveformError, match=message):
        weak_state_figures({**NORMAL, **normal}, SHARE, *settled_weak(**weak))


def test_weak_state_pnp_chatter():
    # the emitter current flips sign between steps of a still node; its mean is judged
    times, vx, vm, vcmp, _ = settled_weak()
    chatter = [0.0, 3e-8, -3e-8, 3e-8, -2e-8]
    figures = weak_state_figures(NORMAL, SHARE, times, vx, vm, vcmp, chatter)
    assert figures["weak_q1_na"] == pytest.approx(2.5)


def test_weak_state_still_moving():
    times, vx, vm, vcmp, iq1 = settled_weak()
    vm[-1] += 0.002
    with pytest.raises(WaveformError, match="VM still moves by 2.2 mV"):
        weak_state_figures(NORMAL, SHARE, times, vx, vm, vcmp, iq1)


def test_weak_state_main(capsys):
    assert margins.main(["--weak-state", "--dir", str(CASES / "margins")]) == 0
    figures = dict(figure_lines(capsys.readouterr().out))
    assert figures == pytest.approx({
        "bound_v": BOUND, "weak_vx_v": 0.277, "weak_vm_v": 0.2372, "weak_q1_na": 0.85 / 3,
        "below_bound_mv": (BOUND - 0.2372) * 1000, "below_threshold_mv": 527.8,
    }, abs=1e-4)


def test_weak_state_table(capsys):
    folder = str(CASES / "margins")
    assert margins.main(["--weak-state", f"tt={folder}", f"fast_hot={folder}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| corner | normal VM (V) | bound (V) |")
    assert lines[2] == "| tt | 1.050 | 0.536 | 0.277 | 0.283 | 0.237 | 0.765 | 298 |"
    assert lines[3].startswith("| fast_hot |")
    assert len(lines) == 4


def weak_refused(arguments, capsys, message):
    assert margins.main(["--weak-state", *arguments]) != 0
    output = capsys.readouterr()
    assert figure_lines(output.out) == []
    assert "|" not in output.out
    assert message in output.err


@pytest.mark.parametrize("name", ["normal_op.txt", "weak.txt"])
def test_weak_state_missing(folder, capsys, name):
    (folder / name).unlink()
    weak_refused(["--dir", str(folder)], capsys, f"{name}: no such file")


def test_weak_state_partial(folder, capsys):
    write_table(folder / "weak.txt", WEAK_NAMES[:-1], [(0.0, 0.0, 0.0, 0.3), (4e-4, 0.3, 0.2, 0.7)])
    weak_refused(["--dir", str(folder)], capsys, "no column 'iq1'")


def test_weak_state_table_refuses(folder, capsys):
    (folder / "weak.txt").unlink()
    runs = [f"tt={CASES / 'margins'}", f"slow_cold={folder}"]
    weak_refused(runs, capsys, "weak.txt: no such file")
    weak_refused(["tt"], capsys, "'tt' is not CORNER=FOLDER")


def test_runs_need_weak_state(folder):
    with pytest.raises(SystemExit) as stop:
        margins.main([f"tt={folder}"])
    assert stop.value.code != 0
