import re
import shutil
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import sd, trim  # noqa: E402
from tools.offset import OffsetError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_code_bits():
    assert trim.bits(32) == [0, 0, 0, 0, 0, 1]
    assert trim.bits(13) == [1, 0, 1, 1, 0, 0]
    with pytest.raises(OffsetError):
        trim.bits(64)


def test_table_levels_and_edges():
    table = trim.parse_table(CASES / "offset_table.dat", 1.2)
    assert len(table) == 64
    assert table[29] == (29, 1, 0) and table[30] == (30, 0, 0)
    assert table[34] == (34, 0, 0) and table[35] == (35, 0, 1)


def test_table_threshold_follows_the_supply():
    table = trim.parse_table(CASES / "offset_table.dat", 2.6)
    assert all(high == 0 and low == 0 for _, high, low in table)


@pytest.mark.parametrize("name", ["offset_table_short.dat", "offset_table_garbled.dat", "offset_table_codes.dat"])
def test_bad_table_fails(name):
    with pytest.raises(OffsetError):
        trim.parse_table(CASES / name, 1.2)


@pytest.fixture
def logic(monkeypatch):
    """A stand-in for the logic's search that records its table and returns a fixed answer."""
    seen = []

    def run_search(rows):
        seen.append(list(rows))
        if len(rows) != 64:
            raise ValueError("the table has the wrong length")
        return types.SimpleNamespace(code=33, edge_hi=30, edge_lo=36, status="ok", lit=False)

    module = types.ModuleType("benches.search_table")
    module.run_search = run_search
    module.BenchError = RuntimeError
    monkeypatch.setitem(sys.modules, "benches.search_table", module)
    return seen


def test_search_passes_the_table_and_returns_its_answer(logic):
    table = trim.parse_table(CASES / "offset_table.dat", 1.2)
    found = trim.search(table)
    assert logic == [table]
    assert (found.code, found.edges, found.status) == (33, (30, 36), "ok")


def test_search_error_fails(logic):
    with pytest.raises(OffsetError, match="wrong length"):
        trim.search([(0, 1, 0)])


def test_real_search_on_known_table():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the logic's search")
    found = trim.search(trim.parse_table(CASES / "offset_table.dat", 1.2))
    assert (found.code, found.edges, found.status) == (32, (30, 35), "ok")


def test_search_without_the_logic_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "benches.search_table", None)
    with pytest.raises(OffsetError, match="can't be loaded"):
        trim.search([(code, 0, 0) for code in range(64)])


def test_closed_point_of_a_code():
    sense, control = trim.closed_point(CASES / "offset_table.dat", 33)
    assert sense == pytest.approx(-0.0033)
    assert control == pytest.approx(0.67 - 0.05 * 33)
    with pytest.raises(OffsetError):
        trim.closed_point(CASES / "offset_table.dat", 64)
    with pytest.raises(OffsetError):
        trim.closed_point(CASES / "offset_table_short.dat", 33)


def write_sweep(path, codes, high):
    path.write_text("".join(f"{code:.1f} {high:.1f} 0.0 {0.5 - 0.01 * code:.4f} -0.001\n" for code in codes))


class Sweeps:
    """Stands in for ngspice on the trim decks: each sweep writes the rows given and passes or fails."""

    def __init__(self, upward, downward, gmin=(None, 0.0, True)):
        self.plans = {"trim": ("table.dat", *upward), "trim_down": ("table_down.dat", *downward),
                      "trim_gmin": ("table_gmin.dat", *gmin)}
        self.names = []
        self.decks = {}

    def __call__(self, folder, name, text):
        self.names.append(name)
        self.decks[name] = text
        file, codes, high, fails = self.plans[name]
        if codes is not None:
            write_sweep(Path(folder) / file, codes, high)
        if fails:
            raise OffsetError(f"{name}.log: timestep too small")
        return "log"


def test_failed_sweep_gives_no_row(logic, monkeypatch, tmp_path):
    # the upward sweep stops at code 28 with ofs_hi set on every row it wrote, the downward one has it clear
    sweeps = Sweeps((range(0, 28), 1.2, True), (range(63, -1, -1), 0.0, False))
    monkeypatch.setattr(trim, "run_ngspice", sweeps)
    found = trim.trim(tmp_path, "header", "netlist", 1.2)
    assert sweeps.names == ["trim", "trim_down"]
    assert logic == [[(code, 0, 0) for code in range(64)]]
    assert found.code == 33
    assert trim.closed_point(tmp_path / "table.dat", 10)[1] == pytest.approx(0.4)


def test_every_sweep_failed_fails_though_together_whole(logic, monkeypatch, tmp_path):
    sweeps = Sweeps((range(0, 28), 1.2, True), (range(63, 27, -1), 0.0, True), (range(0, 64), 0.0, True))
    monkeypatch.setattr(trim, "run_ngspice", sweeps)
    with pytest.raises(OffsetError, match="failed from every start"):
        trim.trim(tmp_path, "header", "netlist", 1.2)
    assert sweeps.names == ["trim", "trim_down", "trim_gmin"]
    assert logic == []


def test_last_sweep_from_gmin_stepping_serves_alone(logic, monkeypatch, tmp_path):
    # both earlier sweeps wrote all 64 rows before they were declared failed
    sweeps = Sweeps((range(0, 64), 1.2, True), (range(63, -1, -1), 1.2, True), (range(0, 64), 0.0, False))
    monkeypatch.setattr(trim, "run_ngspice", sweeps)
    trim.trim(tmp_path, "header", "netlist", 1.2)
    assert logic == [[(code, 0, 0) for code in range(64)]]
    assert ".option noopiter" in sweeps.decks["trim_gmin"]
    assert "noopiter" not in sweeps.decks["trim"] and "noopiter" not in sweeps.decks["trim_down"]
    assert "dc vcode 0 63 1" in sweeps.decks["trim_gmin"]


def test_upward_sweep_alone_serves(logic, monkeypatch, tmp_path):
    sweeps = Sweeps((range(0, 64), 1.2, False), (range(63, -1, -1), 0.0, False))
    monkeypatch.setattr(trim, "run_ngspice", sweeps)
    trim.trim(tmp_path, "header", "netlist", 1.2)
    assert sweeps.names == ["trim"]
    assert logic == [[(code, 1, 0) for code in range(64)]]


def test_stale_downward_table_is_not_read(logic, monkeypatch, tmp_path):
    # a downward run that wrote nothing must not leave an earlier run's table in use
    write_sweep(tmp_path / "table_down.dat", range(63, -1, -1), 0.0)
    monkeypatch.setattr(trim, "run_ngspice", Sweeps((range(0, 28), 1.2, True), (None, 0.0, False)))
    with pytest.raises(OffsetError):
        trim.trim(tmp_path, "header", "netlist", 1.2)
    assert logic == []


def test_downward_rows_by_rising_code(tmp_path):
    write_sweep(tmp_path / "down.dat", range(63, -1, -1), 0.0)
    rows = trim.ascending_rows(tmp_path / "down.dat")
    assert [row[0] for row in rows] == [float(code) for code in range(64)]
    assert rows[5][3] == pytest.approx(0.45)
    write_sweep(tmp_path / "short.dat", range(63, 0, -1), 0.0)
    with pytest.raises(OffsetError, match="63 points"):
        trim.ascending_rows(tmp_path / "short.dat")


def test_trim_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(OffsetError, match="SIGNOFF_DIR"):
        trim.trim()



def subcircuit_of(text, instance):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            return [word for word in words if "=" not in word][-1]
    raise AssertionError(f"no instance {instance}")


def has_node(text, path):
    *instances, node = path.split(".")
    for instance in instances:
        text = (ROOT / "circuits" / f"{subcircuit_of(text, instance)}.sp").read_text()
    return any(node in line.split()[1:] for line in text.splitlines() if line[:1].lower() in "xqmrv")


def start_nodes(text):
    return [name for line in text.splitlines() if line.startswith(".nodeset") for name in re.findall(r"v\(([\w.]+)\)", line)]


@pytest.mark.parametrize("deck", ["trim", "sd"])
def test_start_point_names_nodes_of_the_deck(deck):
    if deck == "trim":
        text = trim.afe_deck("header", "netlist", 1.2, "op")
    else:
        text = sd.deck("sd1", "header", "netlist", "source", 32, 10.0, "fall", 1.2)
    assert ".option noopiter" in text and "itl1" not in text and "itl6" not in text
    nodes = start_nodes(text)
    assert len(nodes) == 5
    for node in nodes:
        assert has_node(text, node), node
    assert not has_node(text, "xafe.xchain.xbias.qbias")
    if deck == "trim":
        sweep = trim.afe_deck("header", "netlist", 1.2, "op", start=trim.NEWTON_FIRST)
        assert "noopiter" not in sweep and start_nodes(sweep) == nodes
    with pytest.raises(AssertionError, match="xbase"):
        has_node(text, "xafe.xchain.xbase.qbase")


def test_failed_start_runs_once_more_from_the_other(monkeypatch, tmp_path):
    runs = []

    def run(folder, name, text):
        runs.append((name, text))
        if "noopiter" in text:
            raise OffsetError("source stepping failed")
        return "log"

    monkeypatch.setattr(trim, "run_ngspice", run)
    assert trim.run_started(tmp_path, "null", lambda start: start, trim.TRANSIENT_STARTS) == "log"
    assert [name for name, _ in runs] == ["null", "null_start1"]
    assert "noopiter" not in runs[1][1]


def test_failure_from_every_start_fails(monkeypatch, tmp_path):
    def run(folder, name, text):
        raise OffsetError(f"{name} failed")

    monkeypatch.setattr(trim, "run_ngspice", run)
    with pytest.raises(OffsetError, match="data0_start1 failed"):
        trim.run_started(tmp_path, "data0", lambda start: start, trim.SWEEP_STARTS)
