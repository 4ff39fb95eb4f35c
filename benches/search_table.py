#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.figures import FigureError, named_figures  # noqa: E402

CODES = 64
NO_EDGE = 64
STATE_WAIT = 6
STATE_FAIL = 8

CAUSES = {
    0: "ok",
    1: "bias_timeout",
    2: "lit_timeout",
    3: "hi_timeout",
    4: "lo_timeout",
    5: "track_timeout",
    6: "signal_timeout",
    7: "hi_edge",
    8: "lo_edge",
    9: "window",
}

FIGURES = ["search_state", "search_cause", "search_lit", "search_code", "search_edge_hi", "search_edge_lo"]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class SearchResult:
    code: int
    edge_hi: int
    edge_lo: int
    status: str
    lit: bool

    @property
    def ok(self):
        return self.status == "ok"


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def compile_icarus(top, sources, image):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{result.stderr.strip()}")
    return image


def run_vvp(image, plusargs=(), cwd=None):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=cwd)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(error|FATAL)", text):
        raise BenchError(f"{Path(image).name} failed (exit {result.returncode}):\n{text.strip()}")
    return text


def parse_figures(text, names):
    # a figure printed twice is as wrong as a missing one
    try:
        return named_figures(text, names)
    except FigureError as error:
        raise BenchError(f"figure {error}") from None


def check_table(rows):
    rows = list(rows)
    if len(rows) != CODES:
        raise ValueError(f"the table has {len(rows)} rows, {CODES} needed")
    checked = []
    for index, row in enumerate(rows):
        if len(row) != 3:
            raise ValueError(f"row {index} has {len(row)} fields, 3 needed")
        code, hi, lo = (int(value) for value in row)
        if any(int(value) != value for value in row):
            raise ValueError(f"row {index} holds a value that is not an integer")
        if code != index:
            raise ValueError(f"row {index} is for code {code}")
        if hi not in (0, 1) or lo not in (0, 1):
            raise ValueError(f"row {index} has flags {hi} {lo}, each must be 0 or 1")
        checked.append((code, hi, lo))
    return checked


def read_table(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([int(field) for field in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not 'code ofs_hi ofs_lo'") from None
    return check_table(rows)


def write_table(rows, path):
    lines = [f"{code} {hi} {lo}" for code, hi, lo in check_table(rows)]
    Path(path).write_text("\n".join(lines) + "\n")


class SearchBench:
    # compiled once, run for every table

    def __init__(self, folder=None):
        self._temporary = None
        if folder is None:
            self._temporary = tempfile.TemporaryDirectory(prefix="search_table_")
            folder = self._temporary.name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        sources = [*rtl_sources(), ROOT / "tb/table_line.sv", ROOT / "tb/search_table_tb.sv"]
        self.image = compile_icarus("search_table_tb", sources, self.folder / "search_table.vvp")
        self.runs = 0

    def run(self, table_rows):
        self.runs += 1
        table = self.folder / f"table_{self.runs}.txt"
        write_table(table_rows, table)
        return self.run_file(table)

    def run_file(self, table):
        text = run_vvp(self.image, [f"+table={Path(table).resolve()}"], cwd=self.folder)
        figures = {name: int(value) for name, value in parse_figures(text, FIGURES).items()}
        state, cause = figures["search_state"], figures["search_cause"]
        if cause not in CAUSES:
            raise BenchError(f"unknown failure cause {cause}")
        if state == STATE_WAIT and cause == 0:
            status = "ok"
        elif state == STATE_FAIL and cause != 0:
            status = CAUSES[cause]
        else:
            raise BenchError(f"the search ended in state {state} with cause {cause}")
        return SearchResult(
            code=figures["search_code"],
            edge_hi=figures["search_edge_hi"],
            edge_lo=figures["search_edge_lo"],
            status=status,
            lit=bool(figures["search_lit"]),
        )


_bench = None


def run_search(table_rows):
    """Run rx_ctrl's trim search against a table of 64 rows (code, ofs_hi, ofs_lo).

    Returns a SearchResult. code is the TRIM register after the search, which keeps
    32 when the search fails. An edge of 64 was not found.
    """
    global _bench
    if _bench is None:
        _bench = SearchBench()
    return _bench.run(table_rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_ctrl trim search against a table of window flags")
    parser.add_argument("table", help="64 lines of 'code ofs_hi ofs_lo'")
    args = parser.parse_args(argv)
    try:
        result = run_search(read_table(args.table))
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"error: {error}")
    print(f"search_code = {result.code}")
    print(f"search_edge_hi = {result.edge_hi}")
    print(f"search_edge_lo = {result.edge_lo}")
    print(f"search_failed = {int(not result.ok)}")
    print(f"search_status: {result.status}")


if __name__ == "__main__":
    main()
