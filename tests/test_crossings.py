# ------------------------------------------------------------------------------
# test_crossings.py    verdicts and worst sample of the crossing runs
# ------------------------------------------------------------------------------
import pytest

from nampad import crossings

BOUNDS = {("hbm", "vds_peak_v"): [((2, -2), None, 5.3)],
          ("stab", "pm_dm_deg"): [((), 60.0, None)],
          ("ramp", "clamp_peak_ma"): [((), None, 5.0)]}


def sample(value=None, failed=False):
    figures = {} if value is None else {"clamp_peak_ma": value}
    return (None, figures, failed)


def test_limits_read_both_configurations():
    bounds = crossings.limits()
    assert ((), None, 5.0) in bounds[("ramp", "clamp_peak_ma")]
    assert ((2, -2, ), None, 5.3) in bounds[("hbm", "vds_peak_v")]


@pytest.mark.parametrize("value, verdict", [(5.29, "met"), (5.31, "MISSED")])
def test_max_row(value, verdict):
    assert crossings.judge(BOUNDS, "hbm", "vds_peak_v", value, {"kv": 2}) == verdict


@pytest.mark.parametrize("value, verdict", [(60.5, "met"), (59.5, "MISSED")])
def test_min_row(value, verdict):
    assert crossings.judge(BOUNDS, "stab", "pm_dm_deg", value, {}) == verdict


def test_row_of_other_kv_does_not_judge():
    assert crossings.judge(BOUNDS, "hbm", "vds_peak_v", 9.0, {"kv": 4}) == "record"


@pytest.mark.parametrize("values, worst", [((0.004, 13.7), 2), ((13.7, 0.004), 1)])
def test_worst_sample_in_both_orders(values, worst):
    samples = [sample(value) for value in values]
    found, over, failed, _ = crossings.mismatch_summary([1, 2], samples, BOUNDS)
    assert found == worst
    assert over == [worst]
    assert failed == []


def test_failed_or_silent_sample_is_counted():
    samples = [sample(0.004), sample(0.004, failed=True), sample()]
    found, over, failed, _ = crossings.mismatch_summary([1, 2, 3], samples, BOUNDS)
    assert found == 1
    assert failed == [2, 3]
