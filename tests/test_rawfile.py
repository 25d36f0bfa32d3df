import numpy as np
import pytest

from measure.rawfile import RawFileError, read_plot, read_raw

PLOTS = ["Transient Analysis", "AC Analysis", "DC transfer characteristic"]


@pytest.mark.parametrize("name", ["ascii.raw", "binary.raw"])
def test_reads_every_plot(raw_folder, name):
    plots = read_raw(raw_folder / name)
    assert [plot.plotname for plot in plots] == PLOTS
    tran, ac, dc = plots
    assert tran.names == ["time", "v(in)", "v(out)"]
    assert not tran.is_complex and ac.is_complex
    assert dc.names[0] == "v(v-sweep)"

    assert np.allclose(tran["v(out)"], 0.75 * tran["v(in)"], atol=1e-12)
    assert np.allclose(dc["v(out)"], 0.75 * np.array([-1, -0.5, 0, 0.5, 1]), atol=1e-12)
    assert np.allclose(ac["v(out)"], 0.75 + 0j, atol=1e-12)
    assert np.allclose(np.real(ac["frequency"]), np.linspace(1e9, 2e9, 5))


def test_ascii_and_binary_agree(raw_folder):
    for ascii_plot, binary_plot in zip(read_raw(raw_folder / "ascii.raw"),
                                       read_raw(raw_folder / "binary.raw")):
        for name in ascii_plot.names:
            assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-14, atol=1e-20)


def test_read_plot(raw_folder):
    assert read_plot(raw_folder / "binary.raw").plotname == PLOTS[-1]
    assert read_plot(raw_folder / "binary.raw", "ac analysis").plotname == "AC Analysis"
    with pytest.raises(RawFileError, match="no plot"):
        read_plot(raw_folder / "binary.raw", "Noise Spectral Density Curves")


def test_missing_variable(raw_folder):
    with pytest.raises(RawFileError, match="no variable"):
        read_plot(raw_folder / "binary.raw")["v(nowhere)"]


@pytest.mark.parametrize("name", ["ascii.raw", "binary.raw"])
def test_truncated_file_fails(raw_folder, tmp_path, name):
    blob = (raw_folder / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[:len(blob) - 40])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_single_plot_fails(sp_folder, tmp_path):
    blob = (sp_folder / "sp_hi.raw").read_bytes()
    cut = tmp_path / "sp_hi.raw"
    cut.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


@pytest.mark.parametrize("original, garbled", [
    (b"No. Points: 5", b"No. Points: 5x"),
    (b"No. Variables: 3", b"No. Variablez: 3"),
    (b"Flags: complex", b"Flags: complex wobbly"),
    (b"\t1\tv(in)\tvoltage", b"\t7\tv(in)\tvoltage"),
    (b"Binary:", b"Binery:"),
])
def test_garbled_header_fails(raw_folder, tmp_path, original, garbled):
    blob = (raw_folder / "binary.raw").read_bytes()
    assert original in blob
    broken = tmp_path / "broken.raw"
    broken.write_bytes(blob.replace(original, garbled, 1))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_garbled_ascii_value_fails(raw_folder, tmp_path):
    text = (raw_folder / "ascii.raw").read_text()
    marker = text.index("Values:") + len("Values:\n")
    line_end = text.index("\n", text.index("\n", marker) + 1)
    broken = tmp_path / "broken.raw"
    broken.write_text(text[:line_end] + "x" + text[line_end:])
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
