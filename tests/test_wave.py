"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from recolboost.wave import WaveError, normalise_name, read_wrdata

SAMPLE = Path(__file__).parent / "cases" / "wrdata_sample.txt"


def _write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def _table(names, rows):
    lines = [" " + "  ".join(f"{n:<18s}" for n in names)]
    for r in rows:
        lines.append(" " + "  ".join(f"{x: .12e}" for x in r))
    return "\n".join(lines) + "\n"


def _good_rows(n=12):
    return [(k * 1e-9, 0.1 * k, -1e-6 * k) for k in range(n)]


def test_real_sample_from_ngspice():
    """tests/cases/wrdata_sample.txt is real ngspice-45 output (RC deck, wr_singlescale,
    wr_vecnames, numdgt=12, wrdata of v(in) out i(v1) and a let vector i_v1 = -i(v1))."""
    w = read_wrdata(SAMPLE)
    assert set(w) == {"time", "in", "out", "i(v1)", "i_v1"}
    assert len(w["time"]) == 70
    assert np.all(np.diff(w["time"]) > 0)
    assert w["time"][-1] == pytest.approx(30e-9)
    np.testing.assert_array_equal(w["i_v1"], -w["i(v1)"])
    # the RC output rises toward the 1 V input and stays below it
    assert 0.8 < w["out"][-1] < 1.0
    assert np.max(w["in"]) == pytest.approx(1.0)


def test_names_normalised():
    assert normalise_name("V(HS_B)") == "hs_b"
    assert normalise_name("hs_b") == "hs_b"
    assert normalise_name("i(VDDA)") == "i(vdda)"
    assert normalise_name("vdda#branch") == "i(vdda)"
    assert normalise_name("TIME") == "time"


def test_good_table(tmp_path):
    p = _write(tmp_path, _table(["time", "v(A)", "i(vdda)"], _good_rows()))
    w = read_wrdata(p)
    assert set(w) == {"time", "a", "i(vdda)"}
    assert w["a"][3] == pytest.approx(0.3)
    assert w["i(vdda)"][5] == pytest.approx(-5e-6)


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n   \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveError, match="empty"):
        read_wrdata(_write(tmp_path, text))


def test_no_time_in_header(tmp_path):
    with pytest.raises(WaveError, match="no 'time'"):
        read_wrdata(_write(tmp_path, _table(["t", "a", "b"], _good_rows())))


def test_no_header(tmp_path):
    text = _table(["time", "a", "b"], _good_rows()).split("\n", 1)[1]
    with pytest.raises(WaveError, match="no header"):
        read_wrdata(_write(tmp_path, text))


def test_repeated_name(tmp_path):
    with pytest.raises(WaveError, match="twice"):
        read_wrdata(_write(tmp_path, _table(["time", "v(a)", "a"], _good_rows())))


def test_wrong_column_count(tmp_path):
    text = _table(["time", "a", "b"], _good_rows()).splitlines()
    text[6] = text[6].rsplit(None, 1)[0]  # drop the last column of one row
    with pytest.raises(WaveError, match="line 7: 2 columns"):
        read_wrdata(_write(tmp_path, "\n".join(text) + "\n"))


def test_non_numeric_token(tmp_path):
    text = _table(["time", "a", "b"], _good_rows()).splitlines()
    text[4] = text[4].replace("e-09", "e-O9", 1)
    with pytest.raises(WaveError, match="line 5: not a number"):
        read_wrdata(_write(tmp_path, "\n".join(text) + "\n"))


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite(tmp_path, bad):
    rows = _good_rows()
    rows[8] = (rows[8][0], bad, 0.0)
    text = _table(["time", "a", "b"], rows).replace(" nan", " nan")
    with pytest.raises(WaveError, match="non-finite"):
        read_wrdata(_write(tmp_path, text))


@pytest.mark.parametrize("k", [5, 11])
def test_time_not_increasing(tmp_path, k):
    rows = _good_rows()
    rows[k] = (rows[k - 1][0],) + rows[k][1:]  # repeated time
    with pytest.raises(WaveError, match="time not increasing"):
        read_wrdata(_write(tmp_path, _table(["time", "a", "b"], rows)))
    rows[k] = (rows[k - 1][0] - 1e-10,) + rows[k][1:]  # time going back
    with pytest.raises(WaveError, match="time not increasing"):
        read_wrdata(_write(tmp_path, _table(["time", "a", "b"], rows)))


def test_too_few_rows(tmp_path):
    with pytest.raises(WaveError, match="at least 10"):
        read_wrdata(_write(tmp_path, _table(["time", "a"], [(k * 1e-9, 0.0) for k in range(9)])))
    w = read_wrdata(_write(tmp_path, _table(["time", "a"], [(k * 1e-9, 0.0) for k in range(10)])))
    assert len(w["time"]) == 10


def test_truncated_real_sample(tmp_path):
    """A file cut in the middle of a row (a deck killed while writing) fails."""
    text = SAMPLE.read_text()
    cut = text[: len(text) // 2]
    cut = cut[: cut.rstrip().rfind(" ")]  # end inside a row
    with pytest.raises(WaveError, match="columns"):
        read_wrdata(_write(tmp_path, cut))
