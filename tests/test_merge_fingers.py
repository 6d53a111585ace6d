import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", pathlib.Path(__file__).parent.parent / "layout" / "merge_fingers.py"
)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ["* cell, extracted by Magic", ".subckt cell A B G VSS"]
TAIL = [".ends"]


def mos(name, d, g, s, b="VSS", w="2u", l="1u", ad="1p", as_="3p", pd="4u", ps="6u"):
    return f"{name} {d} {g} {s} {b} sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l} pre_layout=0"


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_with_swapped_drain_and_source_become_one_device():
    lines = HEAD + [mos("X0", "A", "G", "B"), mos("X1", "B", "G", "A"), "Cw0 A B 1e-15"] + TAIL
    merged = merge_fingers.merge(lines)
    (device,) = devices(merged)
    words = dict(w.split("=") for w in device.split()[6:])
    assert device.split()[:6] == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert words["m"] == "2"
    # the second finger's source (3p) is on A, the first's drain: both drains on A average 2p
    assert float(words["ad"]) == pytest.approx(2e-12)
    assert float(words["as"]) == pytest.approx(2e-12)
    assert float(words["pd"]) == pytest.approx(5e-6)
    assert "Cw0 A B 1e-15" in merged


def test_devices_that_differ_stay_apart():
    lines = HEAD + [
        mos("X0", "A", "G", "B"),
        mos("X1", "A", "G", "B", l="2u"),
        mos("X2", "A", "B", "G"),
        mos("X3", "A", "G", "B", b="A"),
    ] + TAIL
    assert len(devices(merge_fingers.merge(lines))) == 4


def test_resistors_and_capacitors_are_copied():
    lines = HEAD + ["X5 A B VSS rhigh l=77.13u w=0.5u", "X6 A VSS cap_cmim l=15u w=15u"] + TAIL
    assert merge_fingers.merge(lines)[3:5] == lines[2:4]


def test_a_device_with_m_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(HEAD + [mos("X0", "A", "G", "B") + " m=2"] + TAIL)


def test_a_continuation_line_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(HEAD + [mos("X0", "A", "G", "B"), "+ nf=2"] + TAIL)
