import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import armos_model as model  # noqa: E402
import measure  # noqa: E402


# The host's rules live in the bench measurements and, written from the equations, in the model. Both must give
# the same verdict for every count that the sequencer can return.

@pytest.mark.parametrize("cycles", [256, 2048])
def test_windows_agree(cycles):
    assert tuple(measure.calibration_window(cycles)) == tuple(model.calibration_window(cycles))


@pytest.mark.parametrize("cycles", [256, 2048])
def test_verdicts_agree(cycles):
    low, high = model.calibration_window(cycles)
    threshold = model.over_range_threshold(cycles)
    n0_values = [0, 2, 9, threshold - 1, threshold, cycles]
    differences = sorted({low - 1, low, high, high + 1, 0, 1})
    nsns_values = sorted({0, 1, 3, 4, 5, cycles // 2, threshold - 1, threshold, cycles - 1, cycles})
    checked = 0
    for n0 in n0_values:
        for difference in differences:
            next_count = n0 + difference
            if next_count > cycles:
                continue
            for nsns in nsns_values:
                counts = (n0, next_count, nsns)
                flags = tuple(model.over_range(count, cycles) for count in counts)
                expected = model.host_verdict(n0, next_count, nsns, cycles)
                assert measure.host_verdict(n0, next_count, nsns, flags, cycles) == expected, counts
                checked += 1
    assert checked > 200
