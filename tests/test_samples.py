"""Tests of the model's sample files"""

import numpy as np
import pytest

from measure import MeasurementError, read_samples


def test_reading_samples_gives_their_values(tmp_path):
    path = tmp_path / "x2.txt"
    path.write_text("-2.619627e-02\n1.152633e-01\n0.0\n")
    samples = read_samples(path, 3)
    assert np.allclose(samples, [-0.02619627, 0.1152633, 0.0])


@pytest.mark.parametrize("text", ["", "0.1\nabc\n", "0.1\nnan\n", "0.1\n0.2\n"])
def test_empty_garbled_or_short_files_fail(tmp_path, text):
    path = tmp_path / "x2.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_samples(path, 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_samples(tmp_path / "absent.txt")
