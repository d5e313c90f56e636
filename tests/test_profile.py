import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sweeps"))
import profile_post  # noqa: E402
import measure  # noqa: E402

LOG = """Total iterations = 9000
Transient iterations = 8900
Accepted timepoints = 1800
Rejected timepoints = 450
Total analysis time (seconds) = 60.5
"""


def test_counts_read_from_the_listing():
    counts = profile_post.resource_counts(LOG)
    assert counts == {"analysis_s": 60.5, "iterations": 8900, "accepted": 1800, "rejected": 450}


@pytest.mark.parametrize("log", ["", LOG.replace("Rejected", "Refused"), LOG + "Accepted timepoints = 10\n"])
def test_missing_or_repeated_counts_fail(log):
    with pytest.raises(measure.MeasureError):
        profile_post.resource_counts(log)


def test_edge_share_of_known_points():
    period, start = 10e-6, 100e-9
    near_rise = start + 2 * period + np.array([1e-9, 50e-9])
    near_fall = start + 2.5 * period + np.array([10e-9, 99e-9])
    quiet = start + 2 * period + np.array([1e-6, 2e-6, 3e-6, 6e-6])
    time = np.sort(np.concatenate([near_rise, near_fall, quiet]))
    assert profile_post.edge_share(time, period, start, 100e-9) == pytest.approx(0.5)
    assert profile_post.edge_share(time, period, start, 20e-9) == pytest.approx(0.25)
