from pathlib import Path

import pytest

from dunlin.ngspice import SpiceError, read_ascii_raw

CASES = Path(__file__).parent / "cases"


def test_raw_file_names_and_values():
    found = read_ascii_raw(CASES / "noise_integrated.raw")
    assert found == {"onoise_total": pytest.approx(6.053581813061594e-09), "inoise_total": pytest.approx(3.539292735340029e-09),
                     "onoise_total_n.xdut.xcsa.xm2.nsg13_lv_pmos_igs": pytest.approx(1.485947501608774e-22)}


def test_raw_file_that_is_cut_or_empty_fails(tmp_path):
    text = (CASES / "noise_integrated.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index("\t1.485")])
    with pytest.raises(SpiceError):
        read_ascii_raw(cut)
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(SpiceError):
        read_ascii_raw(empty)
