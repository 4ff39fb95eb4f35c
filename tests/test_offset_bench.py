import json
import os
import re
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import offset as bench  # noqa: E402

CODE = 33
SENSITIVITY = 8.0
IMBALANCE = 5.6e-3


@pytest.fixture
def chain(tmp_path, monkeypatch):
    """Runs the offset bench on a held chain of known offset, ngspice and the logic's search stood in for.

    Returns a function of the chain's offset and ef4 target, and of the decks that fail, that runs the bench
    and gives its exit status and printed figures.
    """
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "bin"
    tools.mkdir()
    settings = tmp_path / "chain.json"
    ngspice = tools / "ngspice"
    ngspice.write_text(f"#!/bin/sh\nexec {sys.executable} {ROOT / 'tests' / 'fake_ngspice.py'} {settings} \"$@\"\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", tmp_path / "header.inc"),
                        ("SIGNOFF_NETLIST", tmp_path / "netlist.sp"), ("SIGNOFF_VDDL", "1.2")):
        monkeypatch.setenv(name, str(value))

    def run_search(rows):
        if len(rows) != 64:
            raise ValueError("the table has the wrong length")
        return types.SimpleNamespace(code=CODE, edge_hi=CODE - 3, edge_lo=CODE + 4, status="ok", lit=False)

    module = types.ModuleType("benches.search_table")
    module.run_search = run_search
    module.BenchError = RuntimeError
    monkeypatch.setitem(sys.modules, "benches.search_table", module)
    # the signal-detect limits at the found code have tests of their own
    monkeypatch.setattr(bench, "limits_sample", lambda folder, header, netlist, vddl, code: (1, 1, 7.0, 12.0))

    def run(offset_v, target_v, argv=(), fail=()):
        settings.write_text(json.dumps({"offset_v": offset_v, "target_v": target_v, "sensitivity": SENSITIVITY,
                                        "imbalance_v": IMBALANCE, "code": CODE, "fail": list(fail)}))
        status = bench.main(list(argv))
        return status, folder
    return run


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# the near targets bracket from the first two points, the far ones need one step more
@pytest.mark.parametrize("offset_mv, target_mv", [(2.7, -1.6), (-3.4, -1.6), (2.7, 14.0), (-3.4, -14.0)])
def test_residual_of_a_known_chain(chain, capsys, offset_mv, target_mv):
    """The residual is the with-data point less the null, whatever the chain's own offset.

    Mutants: offset_residual_sign.
    """
    status, _ = chain(offset_mv * 1e-3, target_mv * 1e-3)
    figures = printed(capsys.readouterr().out)
    assert status == 0
    residual_mv = (target_mv - 1e3 * IMBALANCE) / SENSITIVITY
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=2e-3)
    assert figures["residual_abs_mv"] == pytest.approx(abs(residual_mv), abs=2e-3)
    assert figures["null_point_mv"] == pytest.approx(-offset_mv, abs=2e-3)
    assert figures["data_point_mv"] == pytest.approx(residual_mv - offset_mv, abs=2e-3)
    assert figures["loop_amp_offset_mv"] == pytest.approx(-target_mv)
    assert figures["trim_code"] == CODE


@pytest.mark.parametrize("offset_mv", [2.7, -3.4])
def test_chain_offset_of_either_sign(chain, capsys, offset_mv):
    """Mutants: offset_chain_sign."""
    status, _ = chain(offset_mv * 1e-3, -1.6e-3, ["--chain-offset"])
    assert status == 0
    assert printed(capsys.readouterr().out) == {"chain_offset_mv": pytest.approx(offset_mv, abs=2e-3)}


def test_failed_transient_point_is_taken_where_it_ran(chain, capsys):
    """The first data transient fails from both starts and runs again 0.1 mV further out.

    Mutants: offset_retry_point_unshifted.
    """
    status, folder = chain(-3.4e-3, -1.6e-3, fail=["data0_0", "data0_0_start1"])
    out = capsys.readouterr().out
    assert status == 0
    assert "retry data0_0" in out
    assert (folder / "data0_1.dat").exists() and not (folder / "data0_0.dat").exists()
    assert printed(out)["residual_mv"] == pytest.approx((-1.6 - 1e3 * IMBALANCE) / SENSITIVITY, abs=2e-3)


def test_failed_null_sweep_prints_no_residual(chain, capsys):
    status, _ = chain(2.7e-3, -1.6e-3, fail=["null", "null_start1"])
    captured = capsys.readouterr()
    assert status == 1
    assert "residual_mv" not in captured.out
    assert "null failed from every start" in captured.err
