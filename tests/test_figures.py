"""Figure printing tests"""
import math

import pytest

from recolboost.figures import emit, finite


class Bad(Exception):
    pass


def test_finite_passes_numbers():
    figs = [("a", 1.0), ("b", -2.5e-9)]
    assert finite(figs, Bad) is figs


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_finite_names_the_bad_one(value):
    with pytest.raises(Bad, match="non-finite figure\\(s\\): b$"):
        finite([("a", 1.0), ("b", value)], Bad)


def test_emit_format(capsys):
    emit([("settle_ns", 166.173088123), ("x", 1e-12)])
    assert capsys.readouterr().out == "settle_ns = 166.173088\nx = 1e-12\n"
