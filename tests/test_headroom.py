import pytest

from charm.headroom import least, main, read_margins, table
from charm.waveform import WaveformError
from wrdata import CASES

CASE = CASES / "headroom" / "headroom.txt"
HEADER = "device vds_v vdsat_v margin_mv\n"


def test_reads_case():
    rows = read_margins(CASE)
    assert [row[0] for row in rows] == ["xcore.xmx1", "xcore.xco1", "xea.xloadb2"]
    assert rows[2][1:] == pytest.approx((0.338501, 0.135537, 202.964))


@pytest.mark.parametrize("margins", [(300.0, 100.0), (100.0, 300.0)])
def test_least_either_order(margins):
    rows = [(f"m{index}", 1.0, 1.0 - margin / 1000, margin) for index, margin in enumerate(margins)]
    assert least(rows)[3] == 100.0


def test_table_names_worst_device():
    rows = read_margins(CASE)
    hot = [(name, vds + 0.5, vdsat, margin + 500) for name, vds, vdsat, margin in rows]
    hot[0] = ("xcore.xmx1", 0.3, 0.25, 50.0)
    text = table({"slow_cold": rows, "fast_hot": hot})
    assert "slow_cold 203 mV (xea.xloadb2), fast_hot 50 mV (xcore.xmx1)" in text
    assert "| xcore.xco1 | 0.509, 0.132 | 377 | 1.009, 0.132 | 877 |" in text


def test_table_refuses_other_devices():
    rows = read_margins(CASE)
    with pytest.raises(WaveformError, match="other devices"):
        table({"slow_cold": rows, "fast_hot": rows[::-1]})


@pytest.mark.parametrize("body, complaint", [
    ("", "header"),
    (HEADER, "no devices"),
    (HEADER + "xm1 0.5 0.2\n", "fields"),
    (HEADER + "xm1 0.5 nan 300\n", "not finite"),
    (HEADER + "xm1 0.5 0.2 x\n", "not a number"),
    (HEADER + "xm1 0.5 0.2 150\n", "not VDS less VDSAT"),
])
def test_refuses_garbled(tmp_path, body, complaint):
    path = tmp_path / "headroom.txt"
    path.write_text(body)
    with pytest.raises(WaveformError, match=complaint):
        read_margins(path)


def test_refuses_missing(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_margins(tmp_path / "headroom.txt")


def test_main_fails_on_missing(tmp_path, capsys):
    assert main([f"tt={tmp_path / 'none.txt'}"]) == 1
    assert "error" in capsys.readouterr().err
