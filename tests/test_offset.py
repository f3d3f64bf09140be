"""The bisection in the offset_mc deck, run on comparators with known thresholds."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset_mc.sp"
STUB = ROOT / "tests" / "cases" / "offset_stub.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def control_block(deck):
    text = Path(deck).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def run(threshold0, threshold1, folder):
    stub = STUB.read_text()
    stub = stub.replace("THRESHOLD0", repr(threshold0)).replace("THRESHOLD1", repr(threshold1))
    deck = folder / "run.sp"
    deck.write_text(stub + "\n" + control_block(BENCH) + "\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            check=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_known_offsets(tmp_path):
    figures, _ = run(2.3, -1.1, tmp_path)
    assert figures["offset0_lsb"] == pytest.approx(2.3, abs=0.04)
    assert figures["offset1_lsb"] == pytest.approx(-1.1, abs=0.04)
    assert figures["difference_lsb"] == pytest.approx(-3.4, abs=0.06)
    assert figures["repeat_ok"] == 1


def test_channels_in_the_other_order(tmp_path):
    figures, _ = run(-1.1, 2.3, tmp_path)
    assert figures["offset0_lsb"] == pytest.approx(-1.1, abs=0.04)
    assert figures["offset1_lsb"] == pytest.approx(2.3, abs=0.04)
    assert figures["difference_lsb"] == pytest.approx(3.4, abs=0.06)


def test_small_offsets_keep_their_sign(tmp_path):
    figures, _ = run(-0.2, 0.1, tmp_path)
    assert figures["offset0_lsb"] == pytest.approx(-0.2, abs=0.04)
    assert figures["offset1_lsb"] == pytest.approx(0.1, abs=0.04)


def test_offset_outside_the_range_prints_no_figures(tmp_path):
    figures, log = run(0.5, 12.0, tmp_path)
    assert "offset0_lsb" not in figures
    assert "difference_lsb" not in figures
    assert "found no crossing" in log


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_block(tmp_path / "offset_mc.sp")
