# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the library's tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, which must stay empty on a refusal."""
    folder = tmp_path / "build"
    monkeypatch.setenv("LAYOUTKIT_BUILD", str(folder))
    return folder


@pytest.fixture
def case(tmp_path):
    """Copy of a netlist from tests/cases with text replaced."""
    def make(name, *replacements):
        text = (CASES / name).read_text()
        for old, new in replacements:
            assert old in text, f"{old!r} is not in {name}"
            text = text.replace(old, new)
        path = tmp_path / name
        path.write_text(text)
        return path
    return make


def written(folder):
    return sorted(p for p in Path(folder).rglob("*")) if Path(folder).exists() else []
