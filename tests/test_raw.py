import numpy as np
import pytest

from kentri.raw import RawError, read


def header(kind, points):
    return (
        "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: 2\nNo. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n{kind}:\n"
    ).encode()


def test_binary_values_come_back_by_name(tmp_path):
    table = np.array([[0.0, 0.1], [1e-9, 0.7], [2e-9, 1.1]])
    path = tmp_path / "run.raw"
    path.write_bytes(header("Binary", 3) + table.astype("<f8").tobytes())
    vectors = read(path)
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert vectors["v(out)"] == pytest.approx([0.1, 0.7, 1.1])


def test_ascii_values_come_back_by_name(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(header("Values", 2) + b" 0\t0.0\n\t0.25\n 1\t1e-9\n\t0.75\n")
    vectors = read(path)
    assert vectors["v(out)"] == pytest.approx([0.25, 0.75])


def test_a_cut_binary_file_is_refused(tmp_path):
    table = np.array([[0.0, 0.1], [1e-9, 0.7]])
    path = tmp_path / "run.raw"
    path.write_bytes(header("Binary", 3) + table.astype("<f8").tobytes())
    with pytest.raises(RawError):
        read(path)


def test_a_file_with_no_data_is_refused(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: test\nNo. Points: 3\n")
    with pytest.raises(RawError):
        read(path)
