# Raw file reader tests

import shutil
import subprocess

import numpy as np
import pytest

from lepod.rawfile import (RawFileError, RawFormatError, RawMissingError, RawTruncatedError,
                           RawUnsupportedError, read_plots, read_raw)

TRANSIENT_VARIABLES = [("time", "time"), ("v(TP)", "voltage"), ("v(tn)", "voltage"),
                       ("I(VDD)", "current")]


def transient_columns():
    time = np.array([0.0, 0.1, 0.3, 0.7, 1.5, 3.1, 6.3]) * 1e-12
    phase = 2 * np.pi * 7.5e9 * time
    return [time, 0.6 + 0.3 * np.sin(phase), 0.6 - 0.3 * np.sin(phase),
            -5.0e-3 - 1e-6 * np.arange(time.size)]


def raw_bytes(variables, columns, binary=True, plotname="Transient Analysis", points=None,
              flags="real", title="raw reader test"):
    """An ngspice raw plot with the header layout that ngspice-45 writes."""
    points = len(columns[0]) if points is None else points
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             f"Plotname: {plotname}", f"Flags: {flags}", f"No. Variables: {len(variables)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(variables)]
    table = np.column_stack(columns)
    if binary:
        header = "\n".join(lines + ["Binary:"]) + "\n"
        return header.encode() + table.astype("<f8").tobytes()
    body = []
    for i, row in enumerate(table):
        body.append(f" {i}\t{row[0]:.17e}")
        body += [f"\t{value:.17e}" for value in row[1:]]
        body.append("")
    return ("\n".join(lines + ["Values:"] + body) + "\n").encode()


def write(path, content):
    path.write_bytes(content)
    return path


# Round trips

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_transient_round_trip(tmp_path, binary):
    columns = transient_columns()
    path = write(tmp_path / "tran.raw", raw_bytes(TRANSIENT_VARIABLES, columns, binary))

    plot = read_raw(path)

    assert plot.variables == ("time", "v(tp)", "v(tn)", "i(vdd)")
    assert plot.types["i(vdd)"] == "current"
    assert plot.plotname == "Transient Analysis"
    assert plot.title == "raw reader test"
    assert plot.points == 7
    assert plot.header["No. Variables"] == "4"
    assert plot.header["Command"] == "ngspice-45"
    for name, column in zip(plot.variables, columns):
        assert plot[name].dtype == np.float64
        np.testing.assert_array_equal(plot[name], column)
    np.testing.assert_array_equal(plot["V(TP)"], columns[1])
    assert "I(vdd)" in plot


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_operating_point_round_trip(tmp_path, binary):
    variables = [("v(vctrl)", "voltage"), ("i(vdd)", "current")]
    columns = [np.array([0.61]), np.array([-0.0231])]
    path = write(tmp_path / "op.raw",
                 raw_bytes(variables, columns, binary, plotname="Operating Point"))

    plot = read_raw(path)

    assert plot.plotname == "Operating Point"
    assert plot.points == 1
    assert plot["v(vctrl)"][0] == 0.61
    assert plot["i(vdd)"][0] == -0.0231


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_several_plots(tmp_path, binary):
    operating_point = raw_bytes([("v(tp)", "voltage")], [np.array([0.6])], binary,
                                plotname="Operating Point")
    transient = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary)
    path = write(tmp_path / "both.raw", operating_point + transient)

    plots = read_plots(path)

    assert [p.plotname for p in plots] == ["Operating Point", "Transient Analysis"]
    assert read_raw(path, "transient analysis").points == 7
    assert read_raw(path, 0)["v(tp)"][0] == 0.6
    with pytest.raises(RawFileError):
        read_raw(path)
    with pytest.raises(RawFileError):
        read_raw(path, "AC Analysis")
    with pytest.raises(RawFileError):
        read_raw(path, 2)


def test_unknown_variable_names_the_plot(tmp_path):
    path = write(tmp_path / "tran.raw", raw_bytes(TRANSIENT_VARIABLES, transient_columns()))

    with pytest.raises(KeyError, match="v\\(tp\\)"):
        read_raw(path)["v(outp)"]


# Truncated files

def test_binary_short_last_row(tmp_path):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns())
    path = write(tmp_path / "short.raw", content[:-8])

    with pytest.raises(RawTruncatedError):
        read_raw(path)


def test_binary_fewer_points_than_claimed(tmp_path):
    columns = transient_columns()
    content = raw_bytes(TRANSIENT_VARIABLES, [c[:5] for c in columns], points=7)
    path = write(tmp_path / "cut.raw", content)

    with pytest.raises(RawTruncatedError):
        read_raw(path)


def test_ascii_short_last_row(tmp_path):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary=False)
    lines = content.decode().rstrip("\n").split("\n")
    path = write(tmp_path / "short.raw", ("\n".join(lines[:-1]) + "\n").encode())

    with pytest.raises(RawTruncatedError):
        read_raw(path)


def test_ascii_fewer_points_than_claimed(tmp_path):
    columns = transient_columns()
    content = raw_bytes(TRANSIENT_VARIABLES, [c[:6] for c in columns], binary=False, points=7)
    path = write(tmp_path / "cut.raw", content)

    with pytest.raises(RawTruncatedError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_file_cut_inside_header(tmp_path, binary):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary)
    path = write(tmp_path / "cut.raw", content[:content.index(b"Variables:\n") + 15])

    with pytest.raises(RawTruncatedError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_more_points_than_claimed(tmp_path, binary):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary, points=6)
    path = write(tmp_path / "long.raw", content)

    with pytest.raises(RawFormatError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_unfinished_run(tmp_path, binary):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary, points=0)
    path = write(tmp_path / "unfinished.raw", content)

    with pytest.raises(RawTruncatedError, match="did not finish"):
        read_raw(path)
    marker = b"Binary:\n" if binary else b"Values:\n"
    header_only = content[:content.index(marker) + len(marker)]
    with pytest.raises(RawTruncatedError, match="did not finish"):
        read_raw(write(tmp_path / "header-only.raw", header_only))


def test_empty_file(tmp_path):
    with pytest.raises(RawTruncatedError):
        read_raw(write(tmp_path / "empty.raw", b""))


# Garbled headers

GARBLED = {
    "count-not-a-number": (b"No. Variables: 4", b"No. Variables: four"),
    "count-missing": (b"No. Variables: 4\n", b""),
    "count-too-high": (b"No. Variables: 4", b"No. Variables: 5"),
    "count-too-low": (b"No. Variables: 4", b"No. Variables: 3"),
    "count-zero": (b"No. Variables: 4", b"No. Variables: 0"),
    "points-negative": (b"No. Points: 7", b"No. Points: -7"),
    "points-missing": (b"No. Points: 7\n", b""),
    "plotname-missing": (b"Plotname: Transient Analysis\n", b""),
    "title-missing": (b"Title: raw reader test\n", b""),
    "variable-misnumbered": (b"\t2\tv(tn)", b"\t3\tv(tn)"),
    "variable-repeated": (b"\t2\tv(tn)", b"\t2\tv(TP)"),
    "stray-line": (b"Variables:\n", b"garbage\nVariables:\n"),
    "field-repeated": (b"Flags: real\n", b"Flags: real\nFlags: real\n"),
    "flags-unknown": (b"Flags: real", b"Flags: double"),
    "binary-marker-missing": (b"Binary:\n", b"Data:\n"),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_header(tmp_path, change):
    old, new = change
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns())
    assert content.count(old) == 1
    path = write(tmp_path / "garbled.raw", content.replace(old, new))

    with pytest.raises(RawFormatError):
        read_raw(path)


def test_garbled_ascii_value(tmp_path):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary=False)
    lines = content.decode().split("\n")
    lines[-4] = "\t0.6e-0x"
    path = write(tmp_path / "garbled.raw", "\n".join(lines).encode())

    with pytest.raises(RawFormatError):
        read_raw(path)


def test_misnumbered_ascii_point(tmp_path):
    content = raw_bytes(TRANSIENT_VARIABLES, transient_columns(), binary=False)
    path = write(tmp_path / "garbled.raw", content.replace(b"\n 3\t", b"\n 4\t"))

    with pytest.raises(RawFormatError):
        read_raw(path)


def test_complex_plot_is_rejected(tmp_path):
    content = raw_bytes([("frequency", "frequency"), ("v(tp)", "voltage")],
                        [np.array([1e9]), np.array([0.5])], plotname="AC Analysis",
                        flags="complex")

    with pytest.raises(RawUnsupportedError, match="complex"):
        read_raw(write(tmp_path / "ac.raw", content))


def test_missing_file(tmp_path):
    with pytest.raises(RawMissingError) as caught:
        read_raw(tmp_path / "absent.raw")
    assert isinstance(caught.value, FileNotFoundError)


# ngspice

RC_DECK = """rc step for the raw reader
v1 in 0 pulse(0 1 100p 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 100f
.options savecurrents
.tran 1p 1n 0 2p
.control
set num_threads=1
run
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end
"""


def test_ngspice_rc_step(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH, so its raw files cannot be checked"
    (tmp_path / "rc.sp").write_text(RC_DECK)

    run = subprocess.run([ngspice, "-b", "-n", "rc.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert b"\nBinary:\n" in (tmp_path / "rc_binary.raw").read_bytes()

    plot = read_raw(tmp_path / "rc_binary.raw")
    time = plot["time"]
    assert plot.plotname == "Transient Analysis"
    assert plot.points == time.size > 400
    assert {"time", "v(in)", "v(out)", "i(v1)"} <= set(plot.variables)
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(1e-9, rel=1e-9, abs=0)

    # Compare with the RC charge after the step (tau 100 ps)
    after = time > 150e-12
    expected = 1 - np.exp(-(time[after] - 100.5e-12) / 100e-12)
    np.testing.assert_allclose(plot["v(out)"][after], expected, rtol=0, atol=5e-3)

    # Check source current sign and the column order through Ohm's law
    resistor_current = (plot["v(in)"] - plot["v(out)"]) / 1e3
    np.testing.assert_allclose(plot["i(v1)"], -resistor_current, rtol=0, atol=1e-9)

    ascii_plot = read_raw(tmp_path / "rc_ascii.raw")
    assert ascii_plot.variables == plot.variables
    for name in plot.variables:
        np.testing.assert_allclose(ascii_plot[name], plot[name], rtol=1e-14, atol=1e-30)
