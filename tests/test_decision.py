#------------------------------------------------------------------------------
# test_decision.py    Tests of the decision-time pick
#------------------------------------------------------------------------------
import pytest

import decision
from measure import MeasurementError


def test_slower_in_both_orders():
    assert decision.slower([21e-9, 25e-9]) == 25e-9
    assert decision.slower([25e-9, 21e-9]) == 25e-9


@pytest.mark.parametrize("times", [[], [20e-9, None], [20e-9, -1e-9], [True], ["20n"]])
def test_missing_or_garbled_times_fail(times):
    with pytest.raises(MeasurementError):
        decision.slower(times)
