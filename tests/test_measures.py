# ---------------------------------------------------------------------------
# test_measures.py : the measure lines of an ngspice log
# ---------------------------------------------------------------------------
import pytest

from fiedux.measures import read_measures


class Garbled(Exception):
    pass


def keep_all(name):
    return True


def test_kept_values_in_either_case():
    text = "Split_A_0 = 4.0e-04\nother = 2\nq_a_0     =  1.08\n"
    values = read_measures(text, lambda name: name.startswith(("split", "q_")), Garbled)
    assert values == {"split_a_0": pytest.approx(4.0e-4), "q_a_0": pytest.approx(1.08)}


@pytest.mark.parametrize("text", ["x = failed\n", "x = nan\n", "x = inf\n", "x = 1\nx = 2\n"])
def test_garbled_infinite_or_repeated_value_fails(text):
    with pytest.raises(Garbled):
        read_measures(text, keep_all, Garbled)
