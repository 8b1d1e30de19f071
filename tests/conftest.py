# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the library's tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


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


# ---- Command benches --------------------------------------------------------

@pytest.fixture
def setting(tmp_path):
    """Header of the kit's typical section, as signoff writes it, a run folder
    and the cross-coupled DAC array case."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", (kit / "sky130.lib.spice").read_text())[1]
    lines = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {kit / match[1]}", line)
             for line in section.splitlines() if line.startswith(".")]
    header = tmp_path / "header.spice"
    header.write_text("\n".join([*lines, ".temp 27", ".param vdd=1.8"]) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "dac_cross_case.spice"),
            "SIGNOFF_DIR": str(folder)}


def command_bench(script, setting, **changes):
    """A command bench run from the project's root, None removing a variable."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {name: value for name, value in (setting | changes).items() if value is not None}
    return subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def printed(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", text)]
