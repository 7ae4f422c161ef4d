# ------------------------------------------------------------------------------
# test_waves.py: wrdata reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pllbench.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_columns_by_name():
    waves = read_wrdata(CASES / "wrdata_two_signals.dat")
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert np.allclose(waves["time"], [0, 1e-10, 2e-10])
    assert np.allclose(waves["v(a)"], [0, 0.35, 0.7])
    assert np.allclose(waves["v(b)"], [0.7, 0.35, 0])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_no_header.dat", "no_such_file.dat"])
def test_bad_files_raise(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text(" time v(a)\n 2e-10 0\n 1e-10 0.7\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
