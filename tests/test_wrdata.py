from pathlib import Path

import numpy as np
import pytest

from saltune.wrdata import read_wrdata

# The wrdata_*.txt files were typed by hand in the column layout of ngspice's wrdata.
CASES = Path(__file__).parent / "cases"
TIME = np.array([0.0, 1e-9, 2.5e-9])
OUTP = np.array([0.9, 0.925, 0.95])
OUTN = np.array([0.9, 0.875, 0.85])
NAMES = ["time", "v(outp)", "v(outn)"]


@pytest.mark.parametrize("name, names", [
    ("wrdata_pairs_names.txt", None),
    ("wrdata_pairs.txt", NAMES),
    ("wrdata_single_names.txt", None),
    ("wrdata_single.txt", NAMES),
    ("wrdata_single_names.txt", NAMES),
])
def test_layouts(name, names):
    data = read_wrdata(CASES / name, names)
    assert list(data) == NAMES
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(outp)"], OUTP)
    assert np.array_equal(data["v(outn)"], OUTN)


@pytest.mark.parametrize("name, names", [
    ("wrdata_complex_names.txt", None),
    ("wrdata_complex_pairs.txt", ["frequency", "v(x)", "v(y)"]),
])
def test_complex(name, names):
    data = read_wrdata(CASES / name, names, complex_data=True)
    assert np.array_equal(data["frequency"], [1e3, 1e4])
    assert np.array_equal(data["v(x)"], [1.0, 1.0])
    assert np.array_equal(data["v(y)"], [0.5 - 0.5j, 0.01 - 0.1j])


@pytest.mark.parametrize("name, names, message", [
    ("wrdata_missing.txt", None, "no wrdata file"),
    ("wrdata_empty.txt", None, "no data rows"),
    ("wrdata_header_only.txt", None, "no data rows"),
    ("wrdata_ragged.txt", None, ":3: 2 columns"),
    ("wrdata_text.txt", None, ":4: not a row of numbers"),
    ("wrdata_skewed_scale.txt", NAMES, "scale column"),
    ("wrdata_single.txt", None, "names must be given"),
    ("wrdata_single.txt", NAMES[:2], "do not fit 1 real"),
    ("wrdata_complex_pairs.txt", ["frequency", "v(x)", "v(y)"], "do not fit 2 real"),
    ("wrdata_single_names.txt", ["time", "v(outn)", "v(outp)"], "do not match"),
])
def test_bad_files(name, names, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, names)
