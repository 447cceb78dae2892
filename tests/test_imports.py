"""Imports run from benches down to scripts, never back up."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def imported_packages(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module.split(".")[0]


def test_scripts_import_no_bench():
    offenders = [path.name for path in sorted((ROOT / "scripts").glob("*.py"))
                 if "benches" in set(imported_packages(path))]
    assert offenders == []


def test_finds_an_import_of_benches(tmp_path):
    # A module that imports a bench must be found
    module = tmp_path / "bad.py"
    module.write_text("from benches import model_records\n")
    assert "benches" in set(imported_packages(module))
