# ------------------------------------------------------------------------
# test_rawfile.py
# Tests of the ngspice raw file reader
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cowbird import rawfile
from cowbird.rawfile import Plot, RawFileError

# Two plots in the ASCII layout of ngspice 45's write command
NOISE_ASCII = """\
Title: noise case
Date: Thu Jan  1 00:00:00  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tONOISE_SPECTRUM\tvoltage-density
Values:
 0\t1.000000000000000e-01
\t4.000000000000000e-07
\t4.000000000000000e-05

 1\t1.000000000000000e+00
\t2.000000000000000e-07
\t2.000000000000000e-05

 2\t1.000000000000000e+01
\t1.000000000000000e-07
\t1.000000000000000e-05

Title: noise case
Date: Thu Jan  1 00:00:00  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Integrated Noise
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(onoise_total)\tvoltage
\t1\tv(inoise_total)\tvoltage
Values:
 0\t6.000000000000000e-05
\t6.000000000000000e-07

"""


def binary_case() -> tuple[bytes, np.ndarray, np.ndarray]:
    frequency = np.array([1.0, 10.0])
    gain = np.array([100.0 - 1.0j, 70.0 - 70.0j])
    ac = np.zeros((2, 2, 2))
    ac[:, 0, 0] = frequency
    ac[:, 1, 0] = gain.real
    ac[:, 1, 1] = gain.imag
    tran = np.array([[0.0, 0.5], [1e-3, 0.75], [2e-3, 0.625]])

    # ngspice starts the next header right after the last double
    header_ac = ("Title: binary case\nDate: now\nPlotname: AC Analysis\nFlags: complex\n"
                 "No. Variables: 2\nNo. Points: 2\nVariables:\n"
                 "\t0\tfrequency\tfrequency grid=3\n\t1\tv(out)\tvoltage\nBinary:\n")
    header_tran = ("Title: binary case\nDate: now\nPlotname: Transient Analysis\nFlags: real\n"
                   "No. Variables: 2\nNo. Points: 3\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    blob = (header_ac.encode() + ac.astype("<f8").tobytes()
            + header_tran.encode() + tran.astype("<f8").tobytes())
    return blob, gain, tran


def make_plot(name, flags, columns) -> Plot:
    return Plot(title="case", name=name, flags=flags, variables=list(columns),
                types=["voltage"] * len(columns), data=dict(columns))


# ------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------

def test_ascii_two_plots(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE_ASCII)
    noise1, noise2 = rawfile.read(path)

    assert noise1.name == "Noise Spectral Density Curves"
    assert noise1.flags == ("real",)
    assert noise1.variables == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert np.array_equal(noise1["frequency"], [0.1, 1.0, 10.0])
    assert np.array_equal(noise1["ONOISE_spectrum"], [4e-5, 2e-5, 1e-5])
    assert noise2.variables == ["v(onoise_total)", "v(inoise_total)"]
    assert noise2["v(inoise_total)"][0] == 6e-7
    assert rawfile.find_plot([noise1, noise2], "v(inoise_total)") is noise2


def test_binary_complex_then_real(tmp_path):
    blob, gain, tran = binary_case()
    path = tmp_path / "case.raw"
    path.write_bytes(blob)
    ac, transient = rawfile.read(path)

    assert ac.is_complex and np.iscomplexobj(ac["v(out)"])
    assert np.array_equal(ac["v(out)"], gain)
    assert np.array_equal(ac.real("frequency"), [1.0, 10.0])
    assert not transient.is_complex
    assert np.array_equal(transient["time"], tran[:, 0])
    assert np.array_equal(transient["v(out)"], tran[:, 1])


@pytest.mark.parametrize("binary", [True, False])
def test_write_reads_back_exactly(tmp_path, binary):
    rng = np.random.default_rng(7)
    frequency = np.logspace(-1, 3, 9)
    response = rng.normal(size=9) + 1j * rng.normal(size=9)
    time = np.cumsum(rng.uniform(1e-6, 1e-4, 50))
    plots = [
        make_plot("AC Analysis", ("complex",),
                  {"frequency": frequency + 0j, "v(out)": response}),
        make_plot("Transient Analysis", ("real",),
                  {"time": time, "v(out)": rng.normal(size=50)}),
    ]
    path = tmp_path / "round.raw"
    rawfile.write(path, plots, binary=binary)
    ac, transient = rawfile.read(path)

    assert np.array_equal(ac["v(out)"], response)
    assert np.array_equal(transient["time"], time)
    assert np.array_equal(transient["v(out)"], plots[1].data["v(out)"])


# ------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------

def test_binary_truncated(tmp_path):
    blob, _, _ = binary_case()
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-8])
    with pytest.raises(RawFileError, match="binary block"):
        rawfile.read(path)


@pytest.mark.parametrize("marker", ["\t1.000000000000000e-05", " 2\t", "No. Points: 1"])
def test_ascii_truncated(tmp_path, marker):
    # cut inside the last point of noise1, at its start, and inside noise2's header
    text = NOISE_ASCII[:NOISE_ASCII.index(marker)]
    path = tmp_path / "cut.raw"
    path.write_text(text)
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_ascii_more_points_than_promised(tmp_path):
    path = tmp_path / "long.raw"
    path.write_text(NOISE_ASCII.replace("No. Points: 3", "No. Points: 2", 1))
    with pytest.raises(RawFileError, match="not understood"):
        rawfile.read(path)


def test_unknown_header_line(tmp_path):
    path = tmp_path / "odd.raw"
    path.write_text(NOISE_ASCII.replace("Flags: real\n", "Flags: real\nSweep: linear\n", 1))
    with pytest.raises(RawFileError, match="header line not understood"):
        rawfile.read(path)


def test_garbled_value(tmp_path):
    path = tmp_path / "odd.raw"
    path.write_text(NOISE_ASCII.replace("2.000000000000000e-07", "2.0000000e-0x", 1))
    with pytest.raises(RawFileError, match="value not understood"):
        rawfile.read(path)


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")

    path = tmp_path / "noise.raw"
    path.write_text(NOISE_ASCII)
    plots = rawfile.read(path)
    with pytest.raises(RawFileError, match="no vector"):
        plots[0]["v(out)"]
    with pytest.raises(RawFileError, match="no plot holds"):
        rawfile.find_plot(plots, "frequency", "inoise_total")


def test_complex_vector_refused_as_real(tmp_path):
    blob, _, _ = binary_case()
    path = tmp_path / "case.raw"
    path.write_bytes(blob)
    with pytest.raises(RawFileError, match="complex"):
        rawfile.read(path)[0].real("v(out)")
