# ---------------------------------------------------------------------------
# test_waves.py    table reader and edge finder
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waves


def write(path, text):
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------------------
# Table input
# ---------------------------------------------------------------------------

def test_reads_named_columns(tmp_path):
    name = write(tmp_path / "t.txt", " time v(a) \n 0 0.0\n 1e-9 1.8\n")
    table = waves.read_table(name, needed=["v(a)"])
    assert table["v(a)"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9 nan\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 1e-9 x\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
    " v(a) time\n 0 0\n 1 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(waves.MeasureError):
        waves.read_table(write(tmp_path / "t.txt", text))


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(str(tmp_path / "none.txt"))
    name = write(tmp_path / "t.txt", " time v(a)\n 0 0\n 1e-9 1\n")
    with pytest.raises(waves.MeasureError):
        waves.read_table(name, needed=["v(b)"])


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_crossing_interpolates_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert waves.crossings(time, value, 0.45, "rise") == pytest.approx([1.25])
    assert waves.crossings(time, value, 0.45, "fall") == pytest.approx([3.75])


def test_crossing_rejects_unknown_edge():
    with pytest.raises(waves.MeasureError):
        waves.crossings(np.arange(3.0), np.arange(3.0), 1, "up")


def test_first_after_and_average():
    assert waves.first_after(np.array([1.0, 5.0, 9.0]), 4.0, "edge") == 5.0
    with pytest.raises(waves.MeasureError):
        waves.first_after(np.array([1.0]), 4.0, "edge")
    time = np.array([0.0, 1.0, 2.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 2.0])
    assert waves.average(time, value, 1.0, 4.0) == pytest.approx(2.0)
    assert waves.average(time, value, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(waves.MeasureError):
        waves.average(time, value, 0.0, 5.0)
