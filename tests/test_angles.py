# Angle wrapping tests

import pytest

from bit180meas.angles import wrap_180, wrap_360


@pytest.mark.parametrize(
    "degrees, expected",
    [(-180.0, 180.0), (180.0, 180.0), (-179.0, 181.0), (539.0, 179.0), (-1e-14, 0.0), (360.0, 0.0)],
)
def test_wrap_360(degrees, expected):
    print(f"check: {degrees!r} deg wraps to {expected} in [0, 360)")
    wrapped = float(wrap_360(degrees))
    assert 0.0 <= wrapped < 360.0
    assert wrapped == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("degrees, expected", [(181.0, -179.0), (-181.0, 179.0), (359.0, -1.0), (2.0, 2.0)])
def test_wrap_180(degrees, expected):
    print(f"check: {degrees} deg wraps to {expected} in [-180, 180)")
    assert float(wrap_180(degrees)) == pytest.approx(expected, abs=1e-9)
