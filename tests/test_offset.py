"""The bisection in the offset_mc deck, run on behavioural channels with known thresholds."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset_mc.sp"
STUB = ROOT / "tests" / "cases" / "offset_stub.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# six halvings of +-8 LSB leave each offset within 0.125 LSB
RESOLUTION = 0.125


def control_block(deck):
    text = Path(deck).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def run(threshold0, threshold1, folder, track=1.2, fire=1.2, high=1.2, drift=1e15, stub=STUB):
    text = Path(stub).read_text()
    for key, value in (("THRESHOLD0", threshold0), ("THRESHOLD1", threshold1), ("TRACK", track),
                       ("FIRE", fire), ("HIGH", high), ("DRIFT", drift)):
        text = text.replace(key, repr(value))
    deck = folder / "run.sp"
    deck.write_text(text + "\n" + control_block(BENCH) + "\n.end\n")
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
    assert figures["offset0_lsb"] == pytest.approx(2.3, abs=RESOLUTION)
    assert figures["offset1_lsb"] == pytest.approx(-1.1, abs=RESOLUTION)
    assert figures["difference_lsb"] == pytest.approx(-3.4, abs=2 * RESOLUTION)
    assert figures["repeat_ok"] == 1


def test_channels_in_the_other_order(tmp_path):
    figures, _ = run(-1.1, 2.3, tmp_path)
    assert figures["offset0_lsb"] == pytest.approx(-1.1, abs=RESOLUTION)
    assert figures["offset1_lsb"] == pytest.approx(2.3, abs=RESOLUTION)
    assert figures["difference_lsb"] == pytest.approx(3.4, abs=2 * RESOLUTION)


def test_small_offsets_keep_their_sign(tmp_path):
    figures, _ = run(-0.2, 0.1, tmp_path)
    assert figures["offset0_lsb"] == pytest.approx(-0.2, abs=RESOLUTION) and figures["offset0_lsb"] < 0
    assert figures["offset1_lsb"] == pytest.approx(0.1, abs=RESOLUTION) and figures["offset1_lsb"] > 0


def test_offset_outside_the_range_prints_no_figures(tmp_path):
    figures, log = run(0.5, 12.0, tmp_path)
    assert "offset0_lsb" not in figures
    assert "difference_lsb" not in figures
    assert "found no crossing" in log


def test_operating_point_that_moves_between_runs_fails_the_repeat(tmp_path):
    figures, _ = run(2.3, -1.1, tmp_path, drift=1e5)
    assert figures["repeat_ok"] == 0


def test_sampler_holding_at_the_operating_point_prints_no_figures(tmp_path):
    figures, log = run(2.3, -1.1, tmp_path, track=0.0)
    assert not figures
    assert "not tracking" in log


def test_comparator_that_never_fires_prints_no_figures(tmp_path):
    figures, log = run(2.3, -1.1, tmp_path, fire=0.0)
    assert not figures
    assert "clock had not risen" in log


def test_output_between_the_rails_prints_no_figures(tmp_path):
    figures, log = run(2.3, -1.1, tmp_path, high=0.6)
    assert not figures
    assert "between the rails" in log


def test_deck_without_the_channels_prints_no_figures(tmp_path):
    stub = tmp_path / "garbled.sp"
    text = STUB.read_text()
    stub.write_text(text[:text.index("Xch0")])
    figures, _ = run(2.3, -1.1, tmp_path, stub=stub)
    assert not figures


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_block(tmp_path / "offset_mc.sp")
