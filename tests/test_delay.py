"""The delay bench's worst-of picker (benches/delay.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import comp_lib as cl  # noqa: E402
import delay  # noqa: E402


@pytest.mark.parametrize("parts", [[1.1e-9, 1.6e-9, 0.9e-9], [0.9e-9, 1.6e-9, 1.1e-9],
                                   [1.6e-9, 0.9e-9, 1.1e-9], [1.1e-9, 0.9e-9, 1.6e-9]])
def test_worst_is_the_longest_in_any_order(parts):
    assert delay.worst_delay(parts) == 1.6e-9


@pytest.mark.parametrize("parts", [[], [1e-9, 0.0], [-1e-9, 1e-9], [1e-9, float("nan")]])
def test_missing_or_impossible_delays_fail(parts):
    with pytest.raises(cl.BenchError):
        delay.worst_delay(parts)
