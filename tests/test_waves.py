import numpy as np
import pytest

from model.waves import WaveformError, read_wave_blocks, read_waves, wave


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_single_table(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    waves = read_waves(path)
    assert np.allclose(waves["time"], [0, 1e-9])
    assert np.allclose(wave(waves, "b"), [2, 4])
    assert np.allclose(wave(waves, "v(a)"), [1, 3])


def test_two_tables_in_order(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1 2\n time v(a)\n 0 5\n 1 6\n 2 7\n")
    tables = read_wave_blocks(path)
    assert [t["v(a)"].size for t in tables] == [2, 3]
    assert tables[1]["v(a)"][0] == 5
    with pytest.raises(WaveformError):
        read_waves(path)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_waves(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1 2\n 1 2 3\n", "0 1\n1 2\n"])
def test_garbled(tmp_path, text):
    with pytest.raises(WaveformError):
        read_waves(write(tmp_path, text))


def test_missing_column(tmp_path):
    waves = read_waves(write(tmp_path, " time v(a)\n 0 1\n 1 2\n"))
    with pytest.raises(WaveformError):
        wave(waves, "c")
