"""Folding of extracted varactor fingers"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fold", ROOT / "layout" / "fold.py")
fold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold)

FINGERS = """.subckt cell a b vt vss
X0 vt a vt vss sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=4u w=1.5u l=0.13u pre_layout=0
X1 vt b vt vss sg13_lv_nmos ad=0.3p pd=2u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
X2 vt a vt vss sg13_lv_nmos ad=0.9p pd=6u as=0 ps=0 w=1.5u l=0.13u pre_layout=0
Cw0 a vss 1e-15
.ends
""".splitlines(keepends=True)


def test_merges_equal_fingers_and_keeps_junction_totals():
    print("folding two fingers on a and one on b")
    text, groups = fold.fold(FINGERS, "sg13_lv_nmos")
    lines = [line for line in text if line.startswith("X")]
    assert len(lines) == 2
    on_a = next(line for line in lines if " a " in line)
    assert on_a.endswith("m=2")
    params = dict(item.split("=") for item in on_a.split()[6:])
    assert fold.parse_value(params["ad"]) * 2 == pytest.approx(1.2e-12)
    assert fold.parse_value(params["as"]) * 2 == pytest.approx(0.6e-12)
    assert "Cw0 a vss 1e-15" in text


def test_keeps_unequal_sizes_apart_in_either_order():
    for order in ("1.5u 3u", "3u 1.5u"):
        widths = order.split()
        print(f"widths {widths}")
        lines = [f"X{k} vt a vt vss sg13_lv_nmos w={w} l=0.13u\n" for k, w in enumerate(widths)]
        text, groups = fold.fold(lines, "sg13_lv_nmos")
        assert len([line for line in text if line.startswith("X")]) == 2
        assert all(line.endswith("m=1") for line in text)


def test_rejects_garbled_lines():
    print("garbled parameter and a device that already has m")
    with pytest.raises(ValueError):
        fold.fold(["X0 vt a vt vss sg13_lv_nmos w=1.5u l\n"], "sg13_lv_nmos")
    with pytest.raises(ValueError):
        fold.fold(["X0 vt a vt vss sg13_lv_nmos w=1.5u m=2\n"], "sg13_lv_nmos")
    with pytest.raises(ValueError):
        fold.parse_value("1.5x")


def test_fails_without_fingers(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nCw0 a vss 1e-15\n.ends\n")
    assert fold.main([str(source), str(tmp_path / "out.spice")]) == 1
