import pytest

from leakwatch import compare


def kit_median(*relative) -> float:
    errors = [compare.StateError(f"s{k}", f"w{k}", f"k{k}", 2e-12 * (1 + r), 2e-12) for k, r in enumerate(relative)]
    return compare.CellMedian("x", errors).median_pct


@pytest.mark.parametrize("relative", [(0.1, -0.2, 0.9), (0.9, -0.2, 0.1), (-0.2, 0.9, 0.1)])
def test_kit_median_is_the_middle_error_not_the_mean(relative):
    assert kit_median(*relative) == pytest.approx(20.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("relative", [(0.1, 0.2, 0.3, 1.0), (1.0, 0.3, 0.2, 0.1)])
def test_kit_median_of_an_even_count_halves_the_middle_pair(relative):
    assert kit_median(*relative) == pytest.approx(25.0, rel=1e-6, abs=0)
