import re
from pathlib import Path

import pytest

from recoverfit.errors import KitError
from recoverfit.kit import load_kit, parse_cdl
from recoverfit.netlist import to_ngspice


@pytest.fixture(scope="module")
def subckts():
    return parse_cdl(load_kit("ihp-sg13g2").cdl.read_text())


def sizes(lines):
    names = ("w", "l", "ng", "m")
    return sorted(tuple(re.search(rf"\b{name}=(\S+)", line)[1] for name in names) for line in lines)


def test_dfrbp_1(subckts):
    subckt = subckts["sg13g2_dfrbp_1"]
    lines = to_ngspice(subckt).splitlines()
    calls = [line for line in lines if line.startswith("X")]

    assert lines[0].startswith("*")
    assert lines[1] == ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
    assert lines[-1] == ".ends"
    assert len(calls) == 34 == len(subckt.lines)
    assert "XMN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" in calls
    assert sizes(calls) == sizes(subckt.lines)


def test_continued_lines():
    text = (Path(__file__).parent / "cases" / "kit" / "continued.cdl").read_text()
    lines = to_ngspice(parse_cdl(text)["inv_a"]).splitlines()
    assert "XMN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" in lines


def test_other_device(subckts):
    with pytest.raises(KitError, match="DD1"):
        to_ngspice(subckts["sg13g2_antennanp"])
