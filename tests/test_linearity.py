import math

import numpy as np
import pytest

from orgel import linearity
from orgel.linearity import LSB, RecordError, analyse, read_record

PERIOD = 1 / 300e6
LOGIC_DELAY = 0.45e-9


def write_record(path, codes_of, insertion=(0.8e-9, 0.9e-9), frequency=10e6, amplitude=0.25, phase=0.3,
                 words=34, rising=False, first_channel=0, vdd=1.2):
    """An adc bench record of an ideal converter; codes_of(index, ideal) gives each word's code."""
    lines = [f"vdd {vdd}"]
    lines += [f"ck_fall {(cycle + 0.5) * PERIOD:.6e}" for cycle in range(12 * (words // 2 + 3))]
    sample_cycle = {0: 2, 1: 8}
    frames = []
    for index in range(words):
        channel = (index + first_channel) % 2
        frame = index // 2
        cycle = 12 * frame + (11 if rising else sample_cycle[channel])
        instant = (cycle + 0.5) * PERIOD + insertion[channel]
        voltage = amplitude * math.sin(2 * math.pi * frequency * instant + phase)
        lines.append(f"sample {channel} {instant:.6e} {voltage:.6e}")
        ideal = int(linearity.ideal_code(voltage))
        code = int(codes_of(index, ideal))
        read = (12 * (frame + 1) + sample_cycle[channel] + 1) * PERIOD + LOGIC_DELAY
        bits = " ".join(f"{vdd if (code >> bit) & 1 else 0.0}" for bit in range(7, -1, -1))
        frames.append(f"word {read:.6e} {vdd if channel else 0.0} {bits}")
    path.write_text("\n".join(lines + frames) + "\n")
    return path


def test_ideal_converter_has_no_error(tmp_path):
    result = analyse(read_record(write_record(tmp_path / "r.txt", lambda index, ideal: ideal)))
    assert result.max_error_lsb < 1e-9
    assert result.gain == pytest.approx(1.0)
    assert result.offset_lsb == pytest.approx(0.0, abs=1e-9)
    assert result.insertion_ps[0] == pytest.approx(800, abs=1)
    assert result.insertion_ps[1] == pytest.approx(900, abs=1)


def test_known_error_is_measured(tmp_path):
    def codes(index, ideal):
        return ideal + 2 if index == 5 and 10 < ideal < 240 else ideal
    result = analyse(read_record(write_record(tmp_path / "r.txt", codes)))
    assert 1.85 < result.max_error_lsb < 2.05


def test_worst_error_in_either_order(tmp_path):
    def first(index, ideal):
        return ideal + {3: 1, 20: -3}.get(index, 0) if 10 < ideal < 240 else ideal

    def second(index, ideal):
        return ideal + {3: -3, 20: 1}.get(index, 0) if 10 < ideal < 240 else ideal
    one = analyse(read_record(write_record(tmp_path / "a.txt", first, amplitude=0.2)))
    two = analyse(read_record(write_record(tmp_path / "b.txt", second, amplitude=0.2)))
    assert one.max_error_lsb == pytest.approx(abs(one.errors[20]))
    assert two.max_error_lsb == pytest.approx(abs(two.errors[3]))
    assert 2.6 < one.max_error_lsb < 3.1 and 2.6 < two.max_error_lsb < 3.1


def test_offset_and_gain_are_fitted_out(tmp_path):
    result = analyse(read_record(write_record(tmp_path / "r.txt", lambda index, ideal: min(255, ideal + 3),
                                              amplitude=0.2)))
    assert result.max_error_lsb < 1e-6
    assert result.offset_lsb == pytest.approx(3.0, abs=1e-6)


def test_swapped_sign_is_refused(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: 255 - ideal)
    with pytest.raises(RecordError, match="negative"):
        analyse(read_record(path))


def test_doubled_gain_is_refused(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: min(255, max(0, 2 * (ideal - 128) + 128)),
                        amplitude=0.1)
    with pytest.raises(RecordError, match="gain"):
        analyse(read_record(path))


def test_rising_edge_instants_do_not_pair(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: ideal, rising=True)
    with pytest.raises(RecordError, match="sampling instant"):
        analyse(read_record(path))


def test_sample_taken_at_clock_edge_shows_error(tmp_path):
    """Codes from the CK edge, not the measured PHI_S crossing, differ by the slope times the insertion."""
    reference = write_record(tmp_path / "ck.txt", lambda index, ideal: ideal, insertion=(0.0, 0.0))
    shifted = read_record(reference)
    late = write_record(tmp_path / "late.txt", lambda index, ideal: int(shifted.words[index].code))
    result = analyse(read_record(late))
    # 10 MHz at 0.25 V peak moves up to 8 LSB per ns, so 0.8 ns shows several LSB
    assert result.max_error_lsb > 3


def test_first_word_must_be_channel_zero(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: ideal, first_channel=1)
    with pytest.raises(RecordError, match="channel 0"):
        analyse(read_record(path))


def test_too_few_words(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: ideal, words=20)
    with pytest.raises(RecordError, match="words"):
        analyse(read_record(path))


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_record(tmp_path / "none.txt")
    assert linearity.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_case_is_refused():
    with pytest.raises(RecordError, match="unparsed"):
        read_record("tests/cases/adc_garbled.txt")


def test_half_level_bit_is_refused(tmp_path):
    path = write_record(tmp_path / "r.txt", lambda index, ideal: ideal)
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("word"))
    fields = lines[index].split()
    fields[3] = "0.6"
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="neither"):
        read_record(path)


def test_ideal_quantizer_transitions():
    assert linearity.ideal_code(0.0) == 128
    assert linearity.ideal_code(-0.5 * LSB) == 127
    assert linearity.ideal_code(0.2499) == 255
    assert linearity.ideal_code(-0.26) == 0
    assert np.all(np.diff(linearity.ideal_code(np.linspace(-0.25, 0.25, 1001))) >= 0)


def test_carries_crossed_either_way():
    rising = linearity.carry_crossings([60, 70, 120, 130, 150])
    falling = linearity.carry_crossings([150, 130, 120, 70, 60])
    assert [len(rising[carry]) for carry in (64, 128, 192)] == [1, 1, 0]
    assert [len(falling[carry]) for carry in (64, 128, 192)] == [1, 1, 0]
    assert rising[128] == [(2, 120, 130)]
    assert falling[64] == [(3, 70, 60)]


def test_carry_is_crossed_at_its_own_code():
    # 63 to 64 is a carry, 64 to 65 is not
    assert len(linearity.carry_crossings([63, 64])[64]) == 1
    assert len(linearity.carry_crossings([64, 65])[64]) == 0
    assert len(linearity.carry_crossings([127, 128])[64]) == 0


def test_full_scale_sweep_crosses_every_major_carry(tmp_path):
    result = analyse(read_record(write_record(tmp_path / "r.txt", lambda index, ideal: ideal, frequency=1.1e6,
                                              amplitude=0.25, phase=-1.6)))
    assert all(result.carries[carry] for carry in (64, 128, 192))


def test_too_few_words_for_carries():
    with pytest.raises(RecordError, match="two words"):
        linearity.carry_crossings([100])
