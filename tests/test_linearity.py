import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import linearity  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

BITS = 4


def record(hits):
    """Codes of a ramp whose histogram is hits, the first and last code included."""
    return np.repeat(np.arange(len(hits)), hits)


def hits_with(changes):
    hits = [40] + [20] * 14 + [40]
    for code, count in changes.items():
        hits[code] = count
    return hits


# KNOWN ANSWERS

def test_ideal_ramp_has_no_error():
    dnl, inl = linearity.code_density(record(hits_with({})), BITS)
    assert len(dnl) == 14 and len(inl) == 13
    assert np.allclose(dnl, 0.0) and np.allclose(inl, 0.0)


def test_wide_code_then_narrow_code():
    dnl, inl = linearity.code_density(record(hits_with({3: 30, 4: 10})), BITS)
    assert dnl[2] == pytest.approx(0.5) and dnl[3] == pytest.approx(-0.5)
    assert inl.max() == pytest.approx(0.5) and inl.min() == pytest.approx(0.0)


def test_narrow_code_then_wide_code():
    dnl, inl = linearity.code_density(record(hits_with({3: 10, 4: 30})), BITS)
    assert dnl[2] == pytest.approx(-0.5) and dnl[3] == pytest.approx(0.5)
    assert inl.min() == pytest.approx(-0.5) and inl.max() == pytest.approx(0.0)


def test_worst_codes_are_found_in_either_order():
    for changes in ({3: 30, 4: 10, 9: 15, 10: 25}, {3: 15, 4: 25, 9: 30, 10: 10}):
        figures = linearity.figures(record(hits_with(changes)), BITS)
        assert figures["dnl_max_lsb"] == pytest.approx(0.5)
        assert figures["dnl_min_lsb"] == pytest.approx(-0.5)
        assert figures["missing_codes"] == 0


def test_missing_code_is_counted():
    figures = linearity.figures(record(hits_with({5: 0, 6: 40})), BITS)
    assert figures["missing_codes"] == 1
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0)
    assert figures["inl_min_lsb"] == pytest.approx(-1.0)


def test_end_codes_are_left_out():
    plain = linearity.figures(record(hits_with({})), BITS)
    loaded = linearity.figures(record(hits_with({0: 500, 15: 3})), BITS)
    assert plain == loaded


# RECORDS THAT MUST FAIL

def test_empty_record_fails():
    with pytest.raises(SpectrumError):
        linearity.code_density([], BITS)


def test_short_record_fails():
    with pytest.raises(SpectrumError):
        linearity.code_density(record([4] * 16), BITS)


@pytest.mark.parametrize("code", [-1, 16])
def test_code_out_of_range_fails(code):
    with pytest.raises(SpectrumError):
        linearity.code_density(np.append(record(hits_with({})), code), BITS)
