"""Test worker share tests"""

import pytest

from conftest import worker_share


def test_share_splits_the_cores():
    assert worker_share(8, 8) == 1
    assert worker_share(8, 4) == 2
    assert worker_share(8, 3) == 2
    assert worker_share(9, 4) == 2
    assert worker_share(7, 8) == 1
    print("worker share: 8/8 1, 8/4 2, 8/3 2, 9/4 2, 7/8 1")


# Workers times their share stays within the cores, one past each whole split
@pytest.mark.parametrize("cores, workers", [(8, 1), (8, 2), (8, 5), (16, 5), (3, 2), (1, 1)])
def test_shares_stay_within_the_cores(cores, workers):
    assert worker_share(cores, workers) * workers <= cores


@pytest.mark.parametrize("cores, workers", [(0, 1), (8, 0), (-2, 1), (8, None), (True, 2), (8.0, 2), ("8", 2)])
def test_garbled_counts_fail(cores, workers):
    with pytest.raises(ValueError, match="positive whole number"):
        worker_share(cores, workers)
