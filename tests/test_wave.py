# ---------------------------------------------------------------------------
# test_wave.py  Tests of the wrdata reader
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from rx14.wave import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def ramp(time):
    """Source of the RC case, 0 to 0.7 V over 1 ns."""
    return 0.7 * np.minimum(time / 1e-9, 1.0)


def test_single_scale_columns():
    data = read_wrdata(CASES / "rc_single.txt", ["v(in)", "v(out)", "i(v1)"])
    assert set(data) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert len(data["time"]) == 62
    assert np.allclose(data["v(in)"], ramp(data["time"]), atol=1e-9)

    # The source delivers the resistor current with a negative sign
    resistor = (data["v(in)"] - data["v(out)"]) / 1e3
    assert np.allclose(data["i(v1)"], -resistor, rtol=1e-4, atol=1e-12)
    assert data["v(out)"][-1] < data["v(in)"][-1]


def test_paired_scale_columns():
    single = read_wrdata(CASES / "rc_single.txt", ["v(in)", "v(out)"])
    paired = read_wrdata(CASES / "rc_pairs.txt", ["v(out)", "v(in)"])
    for name in ("time", "v(in)", "v(out)"):
        assert np.array_equal(single[name], paired[name])


def test_names_ignore_case():
    data = read_wrdata(CASES / "rc_single.txt", ["V(OUT)"])
    assert np.allclose(data["V(OUT)"][0], 0.0)


def test_no_names_line_raises():
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(CASES / "rc_nonames.txt", ["v(in)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt", ["v(in)"])


def test_missing_name_raises():
    with pytest.raises(ValueError, match="v\\(sep\\)"):
        read_wrdata(CASES / "rc_single.txt", ["v(sep)"])


def test_no_names_requested_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "rc_single.txt", [])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 1\n 1e-12 abc\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1e-12 2 3\n", "fields"),
    (" time v(a)\n 0 1\n 1e-12\n", "fields"),
    (" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", "increasing"),
    (" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n", "increasing"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "NaN"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1e-12 2 2e-12 3\n", "scale column"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["v(a)"])
