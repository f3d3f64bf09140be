import pytest

from layout.merge_parallel import NetlistError, main, merge


def devices(path="tests/cases/extracted_fingers.spice"):
    lines = merge(open(path).read().splitlines())
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}, lines


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_become_one_device_with_their_junctions():
    found, _ = devices()
    nmos = parameters(found["X0"])
    assert nmos["m"] == "3" and nmos["w"] == "0.5u"
    # X1 is drawn the other way round, so its 0.2p source area belongs to the group's drain
    assert float(nmos["ad"]) == pytest.approx(0.1e-12)
    assert float(nmos["as"]) == pytest.approx(0.2e-12)
    assert float(nmos["ps"]) == pytest.approx(2e-6)
    assert "X1" not in found and "X2" not in found


def test_other_lengths_and_models_stay_apart():
    found, _ = devices()
    assert parameters(found["X4"])["m"] == "1" and parameters(found["X4"])["l"] == "0.2u"
    assert parameters(found["X3"])["m"] == "1"


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    found, lines = devices()
    assert "X5" not in found
    assert "X6" in found and any(line.startswith("Cw0") for line in lines)
    assert lines[-1] == ".ends pair_cell"


def test_unparsed_parameter_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt c A B\nX0 A B A B sg13_lv_nmos w=0.5u l=0.13u ad as=0.1p pd=1u ps=1u\n.ends c\n")
    with pytest.raises(NetlistError, match="unparsed"):
        devices(path)


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
