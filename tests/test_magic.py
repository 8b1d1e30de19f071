# ----------------------------------------------------------------------------
# test_magic.py  Magic batch driver
# ----------------------------------------------------------------------------

import pytest

from layoutkit import magic
from layoutkit.tech import LayoutError


def test_magic_error_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="LAYOUTKIT-ERROR"):
        magic.run("no_such_command 1 2 3", tmp_path / "run", ["out.gds"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="no output"):
        magic.run("load empty -silent", tmp_path / "run", ["empty.gds"])


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "MAGIC", str(tmp_path / "nomagic"))
    with pytest.raises(magic.MagicError, match="not found"):
        magic.run("load empty -silent", tmp_path / "run", ["empty.gds"])


def test_device_is_drawn_once(build):
    first = magic.device("nfet_01v8", w=1, l=0.5, nf=2, guard=0)
    stamp = first.stat().st_mtime_ns
    second = magic.device("nfet_01v8", w=1, l=0.5, nf=2, guard=0)
    assert first == second and second.stat().st_mtime_ns == stamp
    other = magic.device("nfet_01v8", w=1, l=0.6, nf=2, guard=0)
    assert other != first and other.parent.parent == build / "magic"


def test_resistor_is_drawn_once(build):
    first = magic.resistor("res_high_po", 0.69, l=4, guard=0)
    stamp = first.stat().st_mtime_ns
    second = magic.resistor("sky130_fd_pr__res_high_po", 0.69, l=4, guard=0)
    assert first == second and second.stat().st_mtime_ns == stamp
    assert first.name.startswith("res_high_po_0p69_")
    other = magic.resistor("res_high_po", 1.41, l=4, guard=0)
    assert other != first and other.name.startswith("res_high_po_1p41_")


@pytest.mark.parametrize("model, width, message", [
    ("res_high_po", 0.7, "not one of the kit's widths"),
    ("res_xhigh_po", 0.69, "not one the library draws"),
])
def test_resistor_refuses_what_no_generator_draws(build, model, width, message):
    with pytest.raises(LayoutError, match=message):
        magic.resistor(model, width, l=4)
    assert not build.exists()
