# ==============================================================================
# test_trim.py: production trim search
# ==============================================================================
import pytest

from model import trim


def part(gain):
    """A part whose VREF at code 16 is 0.600 * gain * 1.0025."""
    calls = []

    def measure(code):
        calls.append(code)
        return 0.600 * gain * trim.factor(code)

    return measure, calls


def test_ladder_ends():
    assert trim.factor(0) == pytest.approx(0.9225)
    assert trim.factor(31) == pytest.approx(1.0775)
    with pytest.raises(trim.TrimError):
        trim.factor(32)


@pytest.mark.parametrize("gain", [0.93, 0.97, 1.0, 1.013, 1.05, 1.07])
def test_search_finds_the_best_code(gain):
    measure, calls = part(gain)
    result = trim.search(measure)
    best = min(range(32), key=lambda code: abs(0.6 * gain * trim.factor(code) - 0.6))
    assert result.code == best
    assert calls[0] == 16
    assert len(calls) <= 4


def test_high_part_gets_a_lower_code():
    high, _ = part(1.04)
    low, _ = part(0.96)
    assert trim.search(high).code < 16 < trim.search(low).code


def test_range_is_a_factor_not_a_sum():
    # a part 7.5 % low at code 16 ends 0.58 % low at code 31
    measure, _ = part(0.925 / 1.0025)
    result = trim.search(measure)
    assert result.code == 31
    assert result.error_pct == pytest.approx(-0.58, abs=0.01)


def test_spread_is_the_code_16_error():
    measure, _ = part(1.02)
    assert trim.search(measure).spread_pct == pytest.approx((1.02 * 1.0025 - 1) * 100)


def test_nonsense_measurement_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"))


def test_predicted_code_uses_the_ratio_to_code_16():
    # 0.5925 V at code 16 needs 1.0025 * 0.6 / 0.5925 = 1.01519 of the 200-unit length: code 18.54, so 19.
    # Taking code 16 as a factor of 1 would give 18.
    assert trim.predicted_code(0.5925) == 19
    assert 0.5925 * trim.factor(19) / trim.factor(16) == pytest.approx(0.60137, abs=1e-5)
