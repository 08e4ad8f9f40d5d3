"""Ipd mismatch reduction tests."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from ipd_mismatch import SEEDS, summary  # noqa: E402


def test_summary_known_answer():
    mean, sigma, sigma_pct, passed = summary([34.0, 36.0])
    assert mean == pytest.approx(35.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert sigma_pct == pytest.approx(100 * math.sqrt(2.0) / 35.0)
    assert not passed


def test_summary_does_not_depend_on_order():
    assert summary([30.0, 35.0, 37.0]) == pytest.approx(summary([37.0, 30.0, 35.0]))


def test_summary_judges_the_relative_sigma():
    # 1% spread passes and 3% fails, at any scale
    assert summary([99.0, 101.0])[3]
    assert summary([9.9, 10.1])[3]
    assert not summary([97.0, 103.0])[3]
    assert not summary([9.7, 10.3])[3]


@pytest.mark.parametrize("values", [[], [35.0], [1.0, -1.0], [35.0, float("nan")]])
def test_summary_rejects_bad_input(values):
    with pytest.raises(ValueError):
        summary(values)


def test_seeds_are_twenty_fixed():
    assert SEEDS == tuple(range(1, 21))
