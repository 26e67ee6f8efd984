import pytest

from measure.code import calibrated_code, code_error_lsb, count_span, ideal_code


def count(vin, gain=184.0, offset=0.0):
    x = vin / 0.125
    return gain * (x + 0.025 * x**3) + offset


def code_at(vin, gain=184.0, offset=0.0):
    return calibrated_code(count(vin, gain, offset), count(0.0, gain, offset), count(0.125, gain, offset))


def test_ideal_code():
    assert ideal_code(0.0625) == 64
    assert ideal_code(-0.125) == -128


def test_cubic_after_calibration():
    # 128 x 0.503125 / 1.025
    assert code_at(0.0625) == pytest.approx(64.4 / 1.025, rel=1e-12)
    assert code_at(0.0625) - 64 == pytest.approx(-1.2 / 1.025, rel=1e-9)
    assert code_at(-0.0625) + 64 == pytest.approx(1.2 / 1.025, rel=1e-9)


def test_worst_error_in_either_order():
    points = [(0.0625, code_at(0.0625)), (-0.0625, code_at(-0.0625))]
    assert code_error_lsb(points) == pytest.approx(1.2 / 1.025, rel=1e-9)
    assert code_error_lsb(points[::-1]) == pytest.approx(1.2 / 1.025, rel=1e-9)


def test_unequal_errors_in_either_order():
    for points in ([(0.0625, 63.0), (-0.0625, -66.5)], [(0.0625, 66.5), (-0.0625, -63.0)]):
        assert code_error_lsb(points) == 2.5
        assert code_error_lsb(points[::-1]) == 2.5


def test_offset_and_gain_cancel():
    for gain, offset in ((184.0, 37.0), (184.0 * 1.1, 0.0), (150.0, -12.5)):
        assert code_at(0.0625, gain, offset) == pytest.approx(code_at(0.0625), rel=1e-12)
        assert code_at(-0.0625, gain, offset) == pytest.approx(code_at(-0.0625), rel=1e-12)


def test_mean_of_four_conversions():
    count_0 = sum([3, 4, 3, 4]) / 4
    count_fs = sum([191, 192, 191, 192]) / 4
    count_in = sum([97, 98, 97, 98]) / 4
    assert calibrated_code(count_in, count_0, count_fs) == pytest.approx(64.0, rel=1e-12)


def test_clamp():
    assert code_at(0.125) == 127
    assert code_at(0.15) == 127
    assert code_at(-0.125) == pytest.approx(-128, abs=1e-12)
    assert code_at(-0.15) == -128


def test_no_calibration_fails():
    with pytest.raises(ValueError, match="COUNT_FS equals COUNT_0"):
        calibrated_code(100.0, 50.0, 50.0)


def test_count_span():
    assert count_span([184, 185, 184, 185], [-184, -183, -184, -185]) == 368.5
    assert count_span([-184, -183, -184, -185], [184, 185, 184, 185]) == -368.5
    with pytest.raises(ValueError, match="no conversions"):
        count_span([], [1, 2])
