import pytest

from zvs.waveform import WaveformError, read_table


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) i(b)\n 0 1 2\n 1e-9 3 -4\n")
    table = read_table(path, ["v(a)", "i(b)"])
    assert list(table["time"]) == [0, 1e-9]
    assert list(table["v(a)"]) == [1, 3]
    assert list(table["i(b)"]) == [2, -4]


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n 0 1\n 1e-9 3\n",
        " time v(a) i(b)\n 0 1 2\n 1e-9 3\n",
        " time v(a) i(b)\n 0 1 2\n 1e-9 x 4\n",
        " time v(a) i(b)\n 0 1 2\n 1e-9 nan 4\n",
        " time v(a) i(b)\n 0 1 2\n",
        " time v(a) i(b)\n 1e-9 1 2\n 0 3 4\n",
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, text):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, text), ["v(a)", "i(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.dat", ["v(a)"])
