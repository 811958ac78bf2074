import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import plot_tuning  # noqa: E402
import vco_post  # noqa: E402


def test_curves_sort_each_band_by_vctrl():
    table = plot_tuning.curves({(3, "130"): 4.9e9, (3, "040"): 4.7e9, (0, "085"): 5.0e9})
    assert table[3] == [(0.40, 4.7), (1.30, 4.9)]
    assert table[0] == [(0.85, 5.0)]


def test_curves_need_frequencies():
    with pytest.raises(vco_post.LogError):
        plot_tuning.curves({})
