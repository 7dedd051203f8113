from pathlib import Path

import numpy as np
import pytest

from recoverfit.errors import RawError
from recoverfit.raw import read_raw

CASES = Path(__file__).parent / "cases" / "raw"
RC = CASES / "rc.bin"
AC = CASES / "ac.bin"
AC_ASCII = CASES / "ac_ascii.bin"
RESISTANCE = 1e3
TAU = 1e-9
EDGE_START = 1e-9
EDGE_TIME = 1e-12


def step_response(time):
    late = time - EDGE_START
    return 1 + TAU / EDGE_TIME * (np.exp(-late / TAU) - np.exp(-(late - EDGE_TIME) / TAU))


def broken(tmp_path, data):
    path = tmp_path / "broken.bin"
    path.write_bytes(data)
    with pytest.raises(RawError) as error:
        read_raw(path)
    assert str(path) in str(error.value)
    return str(error.value)


def test_transient_plot():
    plot, = read_raw(RC)
    assert plot.title == "rc step response"
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == {"real"}
    assert plot.variables == [("time", "time"), ("v(in)", "voltage"),
                              ("v(out)", "voltage"), ("i(v1)", "current")]

    time = plot.vector("time")
    assert time.dtype == np.float64
    assert time[0] == 0 and time[-1] == 5e-9
    assert np.all(np.diff(time) > 0)

    # trapezoidal steps of 0.1 tau leave up to 3e-4 V of integration error
    settled = time > EDGE_START + EDGE_TIME
    np.testing.assert_allclose(plot.vector("V(OUT)")[settled], step_response(time[settled]),
                               rtol=0, atol=5e-4)
    assert plot.vector("v(out)")[-1] == pytest.approx(1 - np.exp(-4), abs=2e-4)

    source = (plot.vector("v(out)") - plot.vector("v(in)")) / RESISTANCE
    np.testing.assert_allclose(plot.vector("i(v1)"), source, rtol=1e-9, atol=1e-18)


def test_complex_plot_then_transient():
    ac, transient = read_raw(AC)
    assert ac.plotname == "AC Analysis" and ac.flags == {"complex"}
    assert ac.variables[0] == ("frequency", "frequency")
    assert all(vector.dtype == np.complex128 for vector in ac.vectors.values())

    frequency = ac.vector("frequency").real
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    response = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * 1e-12)
    np.testing.assert_allclose(ac.vector("v(out)"), response, rtol=1e-12)

    assert transient.plotname == "Transient Analysis"
    assert transient.vector("time")[-1] == 5e-9


def test_ascii_matches_binary():
    for binary, ascii in zip(read_raw(AC), read_raw(AC_ASCII), strict=True):
        assert binary.variables == ascii.variables and binary.flags == ascii.flags
        for name, vector in binary.vectors.items():
            np.testing.assert_allclose(ascii.vector(name), vector, rtol=1e-15, atol=1e-300)


def test_concatenated_files(tmp_path):
    path = tmp_path / "both.bin"
    path.write_bytes(RC.read_bytes() + AC.read_bytes())
    names = [plot.plotname for plot in read_raw(path)]
    assert names == ["Transient Analysis", "AC Analysis", "Transient Analysis"]


def test_missing_vector():
    plot, = read_raw(RC)
    with pytest.raises(RawError, match=r"v\(nope\)") as error:
        plot.vector("v(nope)")
    assert str(RC) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.bin"
    with pytest.raises(RawError, match="absent.bin"):
        read_raw(path)


def test_empty_file(tmp_path):
    assert "empty" in broken(tmp_path, b"")


@pytest.mark.parametrize("cut", [1, 8, 700, 2000])
def test_cut_file(tmp_path, cut):
    data = RC.read_bytes()
    broken(tmp_path, data[:-cut])


@pytest.mark.parametrize("old, new, fragment", [
    (b"Plotname: Transient Analysis\n", b"", "Plotname"),
    (b"Flags: real\n", b"", "Flags"),
    (b"No. Variables: 4\n", b"", "No. Variables"),
    (b"No. Points:", b"No. Points: x", "No. Points"),
    (b"No. Variables: 4", b"No. Variables: 4.0", "No. Variables"),
    (b"\t3\ti(v1)\tcurrent\n", b"", "variables"),
    (b"\t1\tv(in)\tvoltage\n", b"\t1\tv(in)\n", "variable line"),
    (b"Variables:\n\t0", b"\t0", "header line"),
    (b"Binary:\n", b"", ""),
])
def test_garbled_header(tmp_path, old, new, fragment):
    data = RC.read_bytes()
    assert old in data
    assert fragment in broken(tmp_path, data.replace(old, new, 1))


def test_stray_bytes(tmp_path):
    assert "new header" in broken(tmp_path, RC.read_bytes() + b"\n")


def test_bad_ascii_number(tmp_path):
    data = AC_ASCII.read_bytes()
    assert "bad number" in broken(tmp_path, data.replace(b"e+00,", b"e+0x,", 1))
