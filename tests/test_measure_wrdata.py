from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"


def test_real_transient_columns():
    data = read_wrdata(CASES / "sine_tran.txt", ["v(out)", "v(in)"])

    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["v(in)"].dtype == float
    assert data["time"][-1] == pytest.approx(5e-9)
    assert np.max(data["v(in)"]) == pytest.approx(0.1, abs=1e-4)
    assert np.min(data["v(in)"]) == pytest.approx(-0.1, abs=1e-4)
    assert np.ptp(np.diff(data["time"])) > 5e-12


def test_complex_ac_columns_match_rc_lowpass():
    data = read_wrdata(CASES / "rc_ac.txt", ["v(out)", "i(v1)"])

    expected = 1.0 / (1.0 + 2j * np.pi * data["frequency"] * 1e3 * 1e-12)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert np.allclose(data["i(v1)"], (expected - 1.0) / 1e3, rtol=1e-6)


@pytest.mark.parametrize(
    "name, wanted, message",
    [
        ("absent.txt", ["v(in)"], "cannot read"),
        ("sine_tran.txt", ["v(mid)"], "lacks"),
        ("sine_tran.txt", ["v(in)", "v(in)"], "duplicate"),
        ("repeated_vector.txt", ["v(out)"], "more than once"),
        ("nan_entry.txt", ["v(out)"], "non-finite"),
        ("text_entry.txt", ["v(out)"], "non-numeric"),
        ("short_row.txt", ["v(out)"], "entries"),
        ("one_row.txt", ["v(out)"], "data rows"),
        ("no_header.txt", ["v(out)"], "wr_vecnames"),
    ],
)
def test_bad_files_fail(name, wanted, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, wanted)
