import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402

LINE = ("channel tt_027C_1v80 cycles=2048.0 rsens=20000.0: idd_avg=-7.2e-05, iref_ua=13.952, n_counts=1474, "
        "sum_dev_mv=4.6833, gain_error_pct=-0.1")
MISMATCH = "channel tt_027C_1v80 cycles=2048.0 mismatch: n_counts=1460..1480(sigma 3.1)"


def test_figure_reads_the_nominal_line():
    assert linearity.figure(MISMATCH + "\n" + LINE, "channel", "n_counts") == 1474
    assert linearity.figure(LINE, "channel", "iref_ua") == pytest.approx(13.952)


def test_figure_does_not_take_a_longer_name():
    text = "model tt_027C_1v80: n20k_counts_raw=1470, n20k_counts=1466"
    assert linearity.figure(text, "model", "n20k_counts") == 1466


def test_figure_missing_or_garbled_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.figure(MISMATCH, "channel", "n_counts")
    with pytest.raises(linearity.LinearityError):
        linearity.figure(LINE.replace("n_counts=1474", "n_counts=nan?"), "channel", "n_counts")
    with pytest.raises(linearity.LinearityError):
        linearity.figure(LINE, "model", "n_counts")


def test_host_error_known_ratio():
    # NEXT - N0 = 1024 puts an exact 20 kOhm sensor 1024*49.9/20 counts above N0
    n0, next_count = 8, 1032
    nsns = n0 + 1024 * 49.9e3 / 20e3
    assert linearity.host_error_pct(n0, next_count, nsns, 20e3) == pytest.approx(0, abs=1e-12)
    assert linearity.host_error_pct(n0, next_count, nsns - 0.01 * (nsns - n0) / 1.01, 20e3) == pytest.approx(1, rel=1e-9)


def test_host_error_signs_of_each_count():
    n0, next_count, nsns = 8, 596, 1474
    base = linearity.host_error_pct(n0, next_count, nsns, 20e3)
    assert linearity.host_error_pct(n0, next_count + 1, nsns, 20e3) > base
    assert linearity.host_error_pct(n0, next_count, nsns + 1, 20e3) < base
    # N0 is subtracted from both: one count more lowers NEXT - N0 by a larger share than NSNS - N0
    assert linearity.host_error_pct(n0 + 1, next_count, nsns, 20e3) < base
    with pytest.raises(linearity.LinearityError):
        linearity.host_error_pct(8, 596, 8, 20e3)
