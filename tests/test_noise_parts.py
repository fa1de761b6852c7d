import pathlib

import pytest

import noise_parts

CASES = pathlib.Path(__file__).resolve().parent / "cases"



def test_known_parts(figures):
    printed = figures(noise_parts.main, CASES / "noise_known_raw.txt")
    assert printed["vn_ota1_flicker_nv"] == pytest.approx(3.0, rel=1e-6)
    assert printed["vn_ota1_thermal_nv"] == pytest.approx(4.0, rel=1e-6)
    assert printed["vn_ladder1_thermal_nv"] == pytest.approx(8.660254, rel=1e-6)
    assert printed["vn_res_high_po_thermal_nv"] == pytest.approx(8.660254, rel=1e-6)
    assert printed["vn_parts_total_nv"] == pytest.approx(10.0, rel=1e-6)
    assert printed["parts_over_total"] == pytest.approx(1.0, rel=1e-6)


def test_device_totals_are_not_counted_twice(figures):
    printed = figures(noise_parts.main, CASES / "noise_known_raw.txt")
    assert "vn_ota1_flicker_nv" in printed
    assert printed["vn_parts_total_nv"] < 10.0 * 1.001


@pytest.mark.parametrize("name", ["noise_truncated_raw.txt", "record_garbled.dat", "record_empty.dat", "absent.raw"])
def test_bad_raw_fails(capsys, name):
    assert noise_parts.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_missing_gain_fails(tmp_path, capsys):
    text = (CASES / "noise_known_raw.txt").read_text().replace("passband_gain", "something_else")
    path = tmp_path / "nogain.raw"
    path.write_text(text)
    assert noise_parts.main([str(path)]) == 1
    assert "passband_gain" in capsys.readouterr().out
