"""Range row tests."""
import math

import pytest

from wenmere import ring

VLO, VHI = 0.22, 0.66


def points(low_code, high_code, band0, band15):
    return {0: {(low_code, VLO): band0[0], (high_code, VLO): band0[1]},
            ring.BANDS - 1: {(low_code, VHI): band15[0], (high_code, VHI): band15[1]}}


def test_range_ends_take_the_worse_code():
    # ff_hot: band 0 at vlo 3.0052 GHz at gain 2 and 2.9777 GHz at gain 4
    found = points(2, 4, (3.0052e9, 2.9777e9), (8.0328e9, 8.0961e9))
    assert ring.range_ends(found, 2, 4, VLO, VHI) == (3.0052e9, 8.0328e9)


def test_range_ends_take_the_worse_code_in_either_order():
    # ss_cold order: the slower band 0 and the faster band 15 at the low code
    found = points(10, 14, (1.8228e9, 1.8276e9), (5.4978e9, 5.4066e9))
    assert ring.range_ends(found, 10, 14, VLO, VHI) == (1.8276e9, 5.4066e9)


def test_range_ends_with_one_code():
    found = {0: {(3, VLO): 2.9e9}, ring.BANDS - 1: {(3, VHI): 5.2e9}}
    assert ring.range_ends(found, 3, 3, VLO, VHI) == (2.9e9, 5.2e9)


def test_range_ends_refuse_a_missing_point():
    found = points(2, 4, (3.0e9, 2.9e9), (8.0e9, 8.1e9))
    del found[0][(4, VLO)]
    with pytest.raises(ring.TableError):
        ring.range_ends(found, 2, 4, VLO, VHI)
    with pytest.raises(ring.TableError):
        ring.range_ends({0: found[0]}, 2, 4, VLO, VHI)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, None])
def test_range_ends_refuse_a_garbled_value(bad):
    found = points(2, 4, (3.0e9, bad), (8.0e9, 8.1e9))
    with pytest.raises(ring.TableError):
        ring.range_ends(found, 2, 4, VLO, VHI)
