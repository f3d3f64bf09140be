from pathlib import Path

import numpy as np
import pytest

from orgel import delay

PERIOD = 3.333e-9
VDD = 1.2
CASES = Path(__file__).parent / "cases"


def ramp_points(edges, start_high, ramp=20e-12):
    """Corner points of a rail-to-rail wave that toggles at each edge time (crossing at mid-ramp)."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for edge in edges:
        points.append((edge - ramp / 2, level))
        level = VDD - level
        points.append((edge + ramp / 2, level))
    return points


def write_sweep(path, line0, line1, start_high=False, duty=0.5, swing=VDD):
    """A wrdata file with CK and two PHI_S waves falling the given delays after CK falls, one code per two cycles."""
    cycles = 2 * max(len(line0), len(line1)) + 3
    rising = [0.2e-9 + n * PERIOD for n in range(cycles)]
    ck_fall = [r + duty * PERIOD for r in rising]
    early = [0.1e-9] if start_high else []
    clock = ramp_points(early + sorted(rising + ck_fall), start_high)
    phases = []
    for values in (line0, line1):
        edges = []
        for code, value in enumerate(values):
            edges += [ck_fall[2 + 2 * code] + value, ck_fall[3 + 2 * code] + 0.3e-9]
        phases.append(ramp_points(edges, True))
    corners = [p[0] for wave in [clock] + phases for p in wave]
    time = np.unique(np.concatenate([np.linspace(0, ck_fall[-1] + 1e-9, 20001), corners]))
    waves = [clock] + phases
    columns = [np.interp(time, *zip(*wave)) for wave in waves] + [np.full_like(time, VDD / 2)]
    columns[0] = VDD / 2 + (columns[0] - VDD / 2) * swing / VDD
    np.savetxt(path, np.column_stack([c for wave in columns for c in (time, wave)]), fmt="%.12e")


def write_run(folder, fine, wide, fine1=None, wide1=None, start_high=False, duty=0.5, swing=VDD):
    line0 = np.concatenate([fine, wide])
    line1 = np.concatenate([fine if fine1 is None else fine1, wide if wide1 is None else wide1])
    write_sweep(folder / delay.WAVE, line0, line1, start_high, duty, swing)
    return folder


def linear(first, step):
    return first + step * np.arange(delay.CODES)


def test_known_line(tmp_path):
    result = delay.measure(write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12)))
    assert result["fine_min_step_ps"] == pytest.approx(0.5, abs=0.01)
    assert result["fine_max_step_ps"] == pytest.approx(0.5, abs=0.01)
    assert result["fine_span_ps"] == pytest.approx(31.5, abs=0.05)
    assert result["wide_span_ps"] == pytest.approx(157.5, abs=0.05)
    assert result["wide_min_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert result["insertion_ps"] == pytest.approx(400 + 157.5, abs=0.05)
    assert result["insertion_min_ps"] == pytest.approx(400, abs=0.05)


def test_carry_and_reversal(tmp_path):
    fine = linear(400e-12, 0.5e-12)
    fine[32:] += 0.6e-12
    wide = linear(400e-12, 2.5e-12)
    wide[40:] -= 3.0e-12
    result = delay.measure(write_run(tmp_path, fine, wide))
    assert result["fine_max_step_ps"] == pytest.approx(1.1, abs=0.01)
    assert result["fine_min_step_ps"] == pytest.approx(0.5, abs=0.01)
    assert result["wide_min_step_ps"] == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_line_in_either_order(tmp_path, order):
    slow = (linear(450e-12, 0.9e-12), linear(450e-12, 3.0e-12))
    fast = (linear(350e-12, 0.4e-12), linear(350e-12, 2.0e-12))
    first, second = (slow, fast) if order == 0 else (fast, slow)
    result = delay.measure(write_run(tmp_path, first[0], first[1], second[0], second[1]))
    assert result["fine_min_step_ps"] == pytest.approx(0.4, abs=0.01)
    assert result["fine_max_step_ps"] == pytest.approx(0.9, abs=0.01)
    assert result["fine_span_ps"] == pytest.approx(63 * 0.4, abs=0.05)
    assert result["wide_span_ps"] == pytest.approx(63 * 2.0, abs=0.05)
    assert result["insertion_ps"] == pytest.approx(450 + 63 * 3.0, abs=0.05)
    assert result["insertion_min_ps"] == pytest.approx(350, abs=0.05)


def test_rising_edges_are_not_taken(tmp_path):
    """PHI_S rises 0.3 ns after a CK fall; taking that edge would read every delay as 300 ps."""
    result = delay.measure(write_run(tmp_path, linear(700e-12, 0.5e-12), linear(700e-12, 2.5e-12)))
    assert result["insertion_min_ps"] == pytest.approx(700, abs=0.05)
    assert result["fine_span_ps"] == pytest.approx(31.5, abs=0.05)


def test_clock_fall_after_operating_point(tmp_path):
    """CK may start high and fall once before the bench clock runs; every PHI_S keeps its own CK edge."""
    result = delay.measure(write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12), start_high=True))
    assert result["insertion_min_ps"] == pytest.approx(400, abs=0.05)
    assert result["fine_span_ps"] == pytest.approx(31.5, abs=0.05)
    assert result["insertion_ps"] == pytest.approx(400 + 157.5, abs=0.05)


def test_missing_file(tmp_path):
    with pytest.raises(delay.MeasureError):
        delay.measure(tmp_path)
    assert delay.main([str(tmp_path)]) == 1


def test_fine_range_alone(tmp_path):
    """A sweep that stops after the fine range must fail, not be read as both ranges."""
    fine = linear(400e-12, 0.5e-12)
    write_sweep(tmp_path / delay.WAVE, fine, fine)
    with pytest.raises(delay.MeasureError):
        delay.measure(tmp_path)


def test_ranges_in_order(tmp_path):
    """The first 64 edges of each line are the fine range; taking them as wide would swap the spans."""
    result = delay.measure(write_run(tmp_path, linear(500e-12, 0.7e-12), linear(500e-12, 4.0e-12)))
    assert result["fine_span_ps"] == pytest.approx(63 * 0.7, abs=0.05)
    assert result["wide_span_ps"] == pytest.approx(63 * 4.0, abs=0.05)
    assert result["insertion_ps"] == pytest.approx(500 + 63 * 4.0, abs=0.05)


def test_garbled_file():
    with pytest.raises(delay.MeasureError):
        delay.load(CASES / "delay_garbled.txt")


def test_missing_codes(tmp_path):
    write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12)[:40])
    with pytest.raises(delay.MeasureError):
        delay.measure(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12))
    assert delay.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "fine_span_ps = 31.5" in out
    assert "insertion_ps = 557.5" in out
    assert "duty_pct = 50.0" in out


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_cycle(tmp_path, duty):
    """A 40 % clock read with its edges swapped would give 60 %."""
    result = delay.measure(write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12), duty=duty))
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert result["fine_span_ps"] == pytest.approx(31.5, abs=0.05)


def test_duty_after_early_fall(tmp_path):
    result = delay.measure(write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12),
                                     start_high=True, duty=0.47))
    assert result["duty_pct"] == pytest.approx(47, abs=0.05)


def test_clock_short_of_the_rails(tmp_path):
    write_run(tmp_path, linear(400e-12, 0.5e-12), linear(400e-12, 2.5e-12), swing=0.7 * VDD)
    with pytest.raises(delay.MeasureError):
        delay.measure(tmp_path)


def test_clock_stopped():
    time = np.linspace(0, 40 * PERIOD, 4001)
    clock = np.where(time < 2 * PERIOD, 0.0, VDD)
    with pytest.raises(delay.MeasureError):
        delay.duty(time, clock, VDD / 2, PERIOD)


def test_clock_glitch():
    """A cycle that falls twice has no single high time and must not be averaged."""
    time = np.linspace(0, 40 * PERIOD, 40001)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[(time > 20.1 * PERIOD) & (time < 20.2 * PERIOD)] = 0.0
    with pytest.raises(delay.MeasureError):
        delay.duty(time, clock, VDD / 2, PERIOD)
