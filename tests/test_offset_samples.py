import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import offset_samples  # noqa: E402
from tools.offset import OffsetError  # noqa: E402


def write_runs(folder, corner, logs):
    for index, text in enumerate(logs, start=1):
        run = folder / corner / "spec" / "offset_samples" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)


def test_values_in_sample_order(tmp_path):
    logs = [f"chain_offset_mv = {value}\n" for value in (1.0, -2.5, 0.5)] * 4
    write_runs(tmp_path, "ss_hot", logs)
    values = offset_samples.corner_values(tmp_path / "ss_hot", "ss_hot")
    assert values[:4] == [1.0, -2.5, 0.5, 1.0]
    assert len(values) == 12


def test_summary_prints_sigma_and_worst(tmp_path, capsys):
    write_runs(tmp_path, "tt", ["chain_offset_mv = 1\n", "chain_offset_mv = -3\n", "chain_offset_mv = 2\n"])
    assert offset_samples.main([str(tmp_path), "tt", "--samples", "3"]) == 0
    line = capsys.readouterr().out.splitlines()[1]
    assert "sigma = 2.646 mV" in line and "worst = -3.000 mV" in line and "3.6 sigma = 9.52 mV" in line


@pytest.mark.parametrize("logs", [
    ["chain_offset_mv = 1\n", None],
    ["chain_offset_mv = 1\n", "error: ngspice exit 1\n"],
    ["chain_offset_mv = 1\n", "chain_offset_mv = 1.2x\n"],
    ["chain_offset_mv = 1\n", "chain_offset_mv = 1\nchain_offset_mv = 2\n"],
])
def test_failed_or_garbled_sample_fails(tmp_path, logs):
    write_runs(tmp_path, "tt", logs)
    with pytest.raises(OffsetError):
        offset_samples.corner_values(tmp_path / "tt", "tt")


def test_short_run_fails(tmp_path, capsys):
    write_runs(tmp_path, "tt", ["chain_offset_mv = 1\n", "chain_offset_mv = 2\n"])
    assert offset_samples.main([str(tmp_path), "tt", "--samples", "300"]) == 1
    assert "2 samples, not 300" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path, capsys):
    assert offset_samples.main([str(tmp_path), "ff_cold", "--samples", "2"]) == 1
    assert "no sample run" in capsys.readouterr().out
