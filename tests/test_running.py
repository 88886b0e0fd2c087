"""The running bench macro holds the blocks of the macro, less the sequencer."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(path, name):
    """Element lines of one subcircuit, comments and blank lines dropped."""
    lines = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            lines = []
            continue
        if lines is not None:
            if fields[0].lower() == ".ends":
                return lines
            lines.append(" ".join(fields))
    raise AssertionError(f"{path}: no subcircuit {name}")


def test_running_macro_is_the_macro_without_its_sequencer():
    macro = body(ROOT / "spice" / "teklo.sp", "teklo")
    running = body(ROOT / "benches" / "teklo_running.sp", "teklo_running")
    sequencer = [line for line in macro if line.split()[-1] == "teklo_seqio"]
    assert len(sequencer) == 1, "the macro has no single sequencer instance"
    assert "bias_en" in sequencer[0].split()
    assert [line for line in macro if line not in sequencer] == [line for line in running if not line.startswith("Ven ")]
    assert [line for line in running if line.startswith("Ven ")] == ["Ven bias_en vddd 0"]


def test_a_block_missing_from_the_running_macro_is_seen(tmp_path):
    text = (ROOT / "benches" / "teklo_running.sp").read_text()
    damaged = tmp_path / "teklo_running.sp"
    damaged.write_text(text.replace("Xwire_b tb vss cparasitic c=3f\n", ""))
    macro = body(ROOT / "spice" / "teklo.sp", "teklo")
    running = body(damaged, "teklo_running")
    assert [line for line in macro if not line.endswith("teklo_seqio")] != [
        line for line in running if not line.startswith("Ven ")]
