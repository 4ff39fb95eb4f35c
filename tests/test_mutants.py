import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = sorted((ROOT / "tests" / "mutants").glob("*.patch"))
COPIED = ["benches", "circuits", "tools", "tests"]


def named_tests():
    """Node ids of the test functions by the mutants that their docstrings name."""
    found = {}
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        for node in ast.parse(path.read_text()).body:
            if not isinstance(node, ast.FunctionDef):
                continue
            match = re.search(r"Mutants: ([\w,\s]+)\.", ast.get_docstring(node) or "")
            if match:
                for name in re.split(r"[,\s]+", match[1].strip()):
                    found.setdefault(name, []).append(f"tests/{path.name}::{node.name}")
    return found


NAMED = named_tests()


def copy_project(folder):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    return folder


def run_tests(folder, tests):
    """Runs the tests in the copy; the exit status and the tests reported as failed or in error."""
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rfE", *tests],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    failed = set(re.findall(r"^(?:FAILED|ERROR) ([^\s\[]+)", done.stdout, re.MULTILINE))
    return done.returncode, failed, done.stdout


def test_every_mutant_is_named_by_a_test_and_every_name_is_a_mutant():
    assert MUTANTS
    assert {path.stem for path in MUTANTS} == set(NAMED)


@pytest.mark.parametrize("patch", MUTANTS, ids=[path.stem for path in MUTANTS])
def test_mutant_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug: ")


def test_named_tests_pass_on_the_unpatched_copy(tmp_path):
    tests = sorted({test for names in NAMED.values() for test in names})
    status, failed, output = run_tests(copy_project(tmp_path), tests)
    assert status == 0 and not failed, output


@pytest.mark.parametrize("patch", MUTANTS, ids=[path.stem for path in MUTANTS])
def test_mutant_fails_its_tests(tmp_path, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is needed to apply the mutants")
    folder = copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    tests = NAMED[patch.stem]
    status, failed, output = run_tests(folder, tests)
    assert status == 1, output
    assert failed >= set(tests), output
