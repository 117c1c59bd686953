import re
from pathlib import Path

import pytest

from layout import merged
from layout.merged import MergeError, merge

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("X") and " sg13_hv_" in line:
            tokens = line.split()
            values = dict(token.split("=") for token in tokens[6:])
            rows[(tokens[1], tokens[2], tokens[3], values["l"])] = values
    return rows


def test_fingers_merge_with_summed_width_and_junctions():
    text, fingers, count, dropped = merge(CASE.read_text())
    assert (fingers, count, dropped) == (5, 2, 1)
    rows = devices(text)
    long = rows[("d", "g", "s", "1u")]
    assert long["w"] == "7u" and long["ng"] == "3"
    # the finger drawn the other way round brings its 3p and 4u to s, its 1p and 2u to d
    assert float(long["ad"]) == pytest.approx(3e-12) and float(long["as"]) == pytest.approx(9e-12)
    assert float(long["pd"]) == pytest.approx(6e-6) and float(long["ps"]) == pytest.approx(12e-6)
    assert long["pre_layout"] == "0"
    assert rows[("d", "g", "s", "0.5u")]["ng"] == "1"


def test_capacitors_and_ports_are_kept():
    text, *_ = merge(CASE.read_text())
    assert "C0 d s 1.5e-15" in text and "Cw1 g vdd 2e-15" in text
    assert "X9 d s vdd rppd l=2u w=1u" in text and "Rfloat0 n1 0 1e15" in text
    assert "X10 s g vdd rhigh l=19.49u w=11.12u" in text and "X11 g d cap_cmim l=22.3u w=22.3u" in text
    assert text.splitlines()[1].startswith(".subckt cell vdd d g s")
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("change", [
    lambda t: t.replace("w=3u", "w=three"),
    lambda t: t.replace(".ends cell\n", ""),
    lambda t: t.replace("Cw1 g vdd 2e-15", "L1 g vdd 1n"),
    lambda t: t.replace("rppd l=2u", "nokit_res l=2u"),
    lambda t: t.replace("cap_cmim l=22.3u", "nokit_cap l=22.3u"),
    lambda t: t.replace("X2 d g s vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=3u l=1u pre_layout=0",
                        "X2 d g s vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=3u l=1u pre_layout=1"),
    lambda t: re.sub(r"(?m)^X.*\n", "", t),
])
def test_garbled_netlists_fail(change):
    with pytest.raises(MergeError):
        merge(change(CASE.read_text()))


@pytest.mark.parametrize("argv", [[], ["nokit_cell"], ["bias", "out_stage"]])
def test_merge_names_one_drawn_leaf(argv, capsys):
    assert merged.main(argv) == 2
    assert "usage" in capsys.readouterr().err
