import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import neutralizer_window  # noqa: E402

PREAMP_LOG = """k_603               =  4.715374e-01
k_max               =  4.840365e-01 at=  3.808950e+08
an_603_full = 1.37121
k_max_cf_low_full = 0.605046
k_max               =  4.9e-01 at=  4.1e+08
k_max_cf_low_econ = 0.61
"""


def test_peak_frequencies_follow_each_range(tmp_path):
    (tmp_path / "run.log").write_text(PREAMP_LOG)
    assert neutralizer_window.peak_frequencies(tmp_path) == {"full": pytest.approx(3.80895e8),
                                                             "econ": pytest.approx(4.1e8)}


@pytest.mark.parametrize("corner, pole", [(100e6, 1.5e9), (30e6, 4e9)])
def test_fit_recovers_corner_and_pole(corner, pole):
    lag = np.degrees(np.arctan(603e6 / pole) - np.arctan(corner / 603e6))
    fitted = neutralizer_window.fit_neutralizer(lag, np.sqrt(corner * pole))
    assert fitted == pytest.approx((corner, pole), rel=1e-6)


def test_no_fit_without_an_inner_peak():
    assert neutralizer_window.fit_neutralizer(15.0, None) is None
    assert neutralizer_window.fit_neutralizer(15.0, 2e9) is None
    assert neutralizer_window.fit_neutralizer(15.0, 900e6) is None
