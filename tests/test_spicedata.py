# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from elltune.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"

# series RLC of cases/rlc_bandpass.cir
INDUCTANCE = 10e-6
CAPACITANCE = 101.321184e-12
RESISTANCE = 222.808
BUFFER_GAIN = 1.6


def test_ac_pair_becomes_complex():
    print("reading rlc_ac.txt")
    data = read_wrdata(CASES / "rlc_ac.txt")
    assert list(data) == ["frequency", "v(out)"]
    frequency = data["frequency"]
    assert frequency.dtype == float and frequency.size == 28
    assert frequency[0] == pytest.approx(1e6)

    # compare against the circuit's own transfer function
    s = 2j * np.pi * frequency
    expected = BUFFER_GAIN * RESISTANCE / (RESISTANCE + s * INDUCTANCE + 1 / (s * CAPACITANCE))
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], expected, rtol=1e-6, atol=1e-8)


def test_transient_columns_stay_real():
    print("reading rlc_step.txt")
    data = read_wrdata(CASES / "rlc_step.txt")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert all(vector.dtype == float and vector.size == 42 for vector in data.values())
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][-1] == pytest.approx(400e-9)
    assert data["v(in)"][-1] == pytest.approx(20e-3)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", r"empty.txt, line 1: the file is empty"),
    ("header_only.txt", r"header_only.txt, line 2: the header is followed by no rows"),
    ("short_row.txt", r"short_row.txt, line 3: 2 fields where the header names 3"),
    ("bad_field.txt", r"bad_field.txt, line 4: field 2 \('4.0000000Oe-03'\) is not a number"),
    ("nan_field.txt", r"nan_field.txt, line 3: field 2 is 'nan'"),
    ("no_header.txt", r"no_header.txt, line 1: .*wr_vecnames"),
    ("split_scale.txt", r"split_scale.txt, line 1: vector 'frequency' appears again.*wr_singlescale"),
])
def test_garbled_file_fails(name, message):
    print(f"expecting {name} to fail")
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_fails():
    print("expecting a missing file to fail")
    with pytest.raises(ValueError, match=r"absent.txt: no such file"):
        read_wrdata(CASES / "absent.txt")
