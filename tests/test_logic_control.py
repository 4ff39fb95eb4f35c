import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from search_table import compile_icarus, parse_figures, rtl_sources, run_vvp, write_table  # noqa: E402


def test_registers_and_sequencer_controls(tmp_path):
    table = tmp_path / "table.txt"
    write_table([(code, int(code < 30), int(code >= 35)) for code in range(64)], table)
    sources = [*rtl_sources(), ROOT / "tb/table_line.sv", ROOT / "tb/control_tb.sv"]
    image = compile_icarus("control_tb", sources, tmp_path / "control.vvp")
    text = run_vvp(image, [f"+table={table}"], cwd=tmp_path)
    figures = parse_figures(text, ["control_checks", "control_failures"])
    assert figures["control_failures"] == 0, text
    assert figures["control_checks"] == 47
