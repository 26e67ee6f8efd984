import numpy as np
import pytest

from measure.linearity import nonlinearity_pct

VIN = np.linspace(-0.125, 0.125, 17)
X = VIN / 0.125
SLOPE = 246e6

# over 17 points spaced 1/8 from -1 to 1, sum x^4 / sum x^2 = 17544 / 26112 = 43/64
CUBIC_SLOPE = 43 / 64
CUBIC_PEAK = 1 - 43 / 64


def test_straight_line_is_zero():
    assert nonlinearity_pct(VIN, SLOPE * X + 3e6) == pytest.approx(0, abs=1e-9)


def test_line_plus_cubic():
    cubic = 2e6
    expected = 100 * CUBIC_PEAK * cubic / (2 * (SLOPE + CUBIC_SLOPE * cubic))
    assert nonlinearity_pct(VIN, SLOPE * X + cubic * X**3) == pytest.approx(expected, rel=1e-9)

    expected = 100 * CUBIC_PEAK * cubic / (2 * (SLOPE - CUBIC_SLOPE * cubic))
    assert nonlinearity_pct(VIN, SLOPE * X - cubic * X**3) == pytest.approx(expected, rel=1e-9)


def test_bow_of_either_sign():
    # the mean of x^2 is 3/8, so the residual is 5/8 q at the ends and -3/8 q at the centre
    bow = 2e6
    expected = 100 * 0.625 * bow / (2 * SLOPE)
    assert nonlinearity_pct(VIN, SLOPE * X + bow * X**2) == pytest.approx(expected, rel=1e-9)
    assert nonlinearity_pct(VIN, SLOPE * X - bow * X**2) == pytest.approx(expected, rel=1e-9)


def test_sign_flips_keep_the_figure():
    # the cubic is taken less its own best-fit line, so the fitted slope stays SLOPE
    cubic = 2e6 * (X**3 - CUBIC_SLOPE * X)
    expected = 100 * CUBIC_PEAK * 2e6 / (2 * SLOPE)
    for fdiff in (SLOPE * X + cubic, SLOPE * X - cubic, -(SLOPE * X + cubic)):
        assert nonlinearity_pct(VIN, fdiff) == pytest.approx(expected, rel=1e-9)


def test_point_order_does_not_matter():
    fdiff = SLOPE * X + 2e6 * X**3
    order = np.random.default_rng(1).permutation(len(VIN))
    assert nonlinearity_pct(VIN[order], fdiff[order]) == pytest.approx(nonlinearity_pct(VIN, fdiff), rel=1e-12)


@pytest.mark.parametrize("vin, fdiff, message", [
    (VIN[:2], X[:2], "at least 3"),
    (VIN, X[:16], "equal-length"),
    (VIN, np.where(X > 0.9, np.nan, X), "non-finite"),
    (np.full(17, 0.1), X, "same input"),
    (VIN, np.full(17, 5e6), "zero"),
])
def test_bad_input_fails(vin, fdiff, message):
    with pytest.raises(ValueError, match=message):
        nonlinearity_pct(vin, fdiff)
