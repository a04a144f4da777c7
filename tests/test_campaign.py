from pathlib import Path

import pytest

from charm import campaign

CASES = Path(__file__).parent / "cases" / "campaign"


def test_failures_and_missing_samples_are_listed(capsys):
    assert campaign.main([str(CASES / "values.csv"), "--rows", "campaign_ramp",
                          "--corners", "tt", "slow_cold", "--samples", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| campaign_ramp | tt | 2 of 2 | 0.01 | none |"
    assert lines[3] == "| campaign_ramp | slow_cold | 1 of 2 | 100 | 1: 100, 2: no value |"
    assert lines[-1] == "2 failure(s) in 4 runs."


def test_a_corner_with_no_values_fails_every_sample(capsys):
    campaign.main([str(CASES / "values.csv"), "--rows", "campaign_enable",
                   "--corners", "fast_hot", "--samples", "3"])
    out = capsys.readouterr().out
    assert "| campaign_enable | fast_hot | 0 of 3 | none | 1: no value, 2: no value, 3: no value |" in out


def test_garbled_value_is_refused():
    with pytest.raises(SystemExit, match="not a number"):
        campaign.main([str(CASES / "garbled.csv"), "--rows", "campaign_ramp",
                       "--corners", "tt", "--samples", "1"])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no values file"):
        campaign.main([str(tmp_path / "values.csv"), "--rows", "campaign_ramp",
                       "--corners", "tt", "--samples", "1"])
