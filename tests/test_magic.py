# ----------------------------------------------------------------------------
# test_magic.py  Magic batch driver
# ----------------------------------------------------------------------------

import pytest

from layoutkit import magic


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
