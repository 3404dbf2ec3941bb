"""Unbound names in the project's Python.

A name read in a function that no scope binds, no import brings in and Python does not
define fails only when that line runs, which for a bench can be minutes into a run.
"""
import builtins
import symtable
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(path for folder in ("benches", "model", "measure", "channel", "lane", "afe", "doc", "flow")
                 if (ROOT / folder).is_dir()
                 for path in (ROOT / folder).rglob("*.py"))


def unbound(source, filename):
    """Names read as globals anywhere in source that the module never binds."""
    top = symtable.symtable(source, filename, "exec")
    bound = {symbol.get_name() for symbol in top.get_symbols()
             if symbol.is_assigned() or symbol.is_imported() or symbol.is_namespace()}
    bound |= set(dir(builtins)) | {"__file__", "__name__", "__doc__", "__spec__"}
    found = set()

    def walk(table):
        for symbol in table.get_symbols():
            if (symbol.is_global() and symbol.is_referenced()
                    and symbol.get_name() not in bound):
                found.add((symbol.get_name(), table.get_name(), table.get_lineno()))
        for child in table.get_children():
            walk(child)

    walk(top)
    return sorted(found)


def test_sources_found():
    assert len(SOURCES) > 10


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_name_bound(path):
    assert unbound(path.read_text(), str(path)) == []


def test_unbound_name_caught():
    source = "def read(folder):\n    return open(folder / names)\n"
    assert unbound(source, "case.py") == [("names", "read", 1)]


def test_bound_names_pass():
    source = ("import os\nLIMIT = 2\n\ndef read(folder, names):\n"
              "    return os.path.join(folder, *names), LIMIT, len(names)\n")
    assert unbound(source, "case.py") == []


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        unbound("def read(:\n", "case.py")
