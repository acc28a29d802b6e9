import pytest

from kelpair.prim import common
from kelpair.prim.common import Refused, check_finger, finger_count
from kelpair.tech import rules


def smallest_by_hand(w_nm, step):
    for nf in range(step, common.FINGERS_MAX + 1, step):
        if w_nm % nf == 0 and (w_nm // nf) % rules.GRID == 0 and rules.W_MIN <= w_nm // nf <= rules.W_FINGER_MAX:
            return nf
    return None


@pytest.mark.parametrize("step", [1, 4])
def test_finger_count_is_the_smallest_that_fits(step):
    widths = list(range(rules.W_MIN, 400000, 1235)) + [10000, 10005, 20000, 40000, 40020, 44000, 50005, 88000]
    for w_nm in widths:
        assert finger_count(w_nm, step) == smallest_by_hand(w_nm, step), w_nm


def test_finger_count_skips_candidates_that_do_not_split():
    assert finger_count(10005, 1) == 3
    assert finger_count(88000, 4) == 16
    assert finger_count(20000, 1) == 2
    assert finger_count(20000, 4) == 4


@pytest.mark.parametrize("step", [1, 4])
def test_finger_count_stops_at_its_bound(step):
    assert finger_count(common.FINGERS_MAX * rules.W_FINGER_MAX, step) == common.FINGERS_MAX
    assert finger_count(common.FINGERS_MAX * rules.W_FINGER_MAX + rules.GRID, step) is None
    assert finger_count(64 * rules.W_FINGER_MAX, step, most=64) == 64
    assert finger_count(64 * rules.W_FINGER_MAX + 4 * rules.GRID, step, most=64) is None


def test_finger_at_the_limits():
    assert check_finger(10000, 1) == 10000
    assert check_finger(40000, 4, step=4) == 10000
    assert check_finger(600, 4, step=4) == 150
    with pytest.raises(Refused, match="over the kit's maximum of 10u; use nf=3$"):
        check_finger(10005, 1)
    with pytest.raises(Refused, match="under the kit's minimum of 0.15u$"):
        check_finger(580, 4, step=4)


def test_refusal_names_the_bound_only_when_it_cut_the_search():
    # 38.515u and 38.585u are 5 nm times a prime, and their fingers of 0.15u would number 256 and 257
    with pytest.raises(Refused) as inside:
        check_finger(38515, 1)
    assert "no nf splits w=38.515u" in str(inside.value)
    with pytest.raises(Refused) as past:
        check_finger(38585, 1)
    assert "no nf up to 256 splits w=38.585u" in str(past.value)


@pytest.mark.parametrize("w_nm,nf,step", [(40020, 4, 4), (88000, 8, 4), (20010, 2, 1), (250000, 1, 1)])
def test_named_nf_is_accepted(w_nm, nf, step):
    with pytest.raises(Refused) as refusal:
        check_finger(w_nm, nf, step)
    named = int(str(refusal.value).rsplit("use nf=", 1)[1])
    assert named % step == 0
    assert check_finger(w_nm, named, step) <= rules.W_FINGER_MAX
