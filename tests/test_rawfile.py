import numpy as np
import pytest

from conftest import write_raw
from mahpor import rawfile


@pytest.mark.parametrize("binary", [True, False])
def test_reads_columns_by_name(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]])
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(VRAIL)", "v(nrst)"], table, binary=binary)
    waves = rawfile.read(path)
    assert list(waves) == ["time", "v(vrail)", "v(nrst)"]
    assert np.allclose(waves["v(vrail)"], [1.0, 1.5, 2.0])
    assert np.allclose(waves["v(nrst)"], [-2.0, -2.5, -3.0])


def test_reads_complex(tmp_path):
    table = np.array([[1.0 + 0j, 0.5 + 0.25j], [10.0 + 0j, -1.0 - 2.0j]])
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(out)"], table, complex_values=True)
    waves = rawfile.read(path)
    assert waves["v(out)"][1] == pytest.approx(-1.0 - 2.0j)


def test_cut_short_fails(tmp_path):
    table = np.arange(12.0).reshape(4, 3)
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], table)
    data = path.read_bytes()
    path.write_bytes(data[:-16])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "empty.raw")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
