#------------------------------------------------------------------------------
# test_trim_procedure.py    Tests of the production trim on the model
#------------------------------------------------------------------------------
import copy
import itertools
import math

import numpy as np
import pytest

import model_run
from trim import procedure


TrimError = procedure.TrimError

FIRST_SEED = 4001
TRIM_A = 0.25 / 127
NOISE_RMS = 0.19e-3
CP_SHARE = 0.0207
MOST_CONVERSIONS = 240

# Id/gm for middle steps of about 0.76, 0.95 and 1.04 mV
IDGM = {"ss_cold": 0.096, "tt": 0.12, "ff_hot": 0.132}


#------------------------------------------------------------------------------
# Die
#------------------------------------------------------------------------------
@pytest.fixture(scope="session")
def model(tmp_path_factory):
    return model_run.Model(tmp_path_factory.mktemp("trim_model"))


def die_values(corner, vos0):
    values = model_run.ideal_parameters()
    ctot = sum(values[f"c{bit}"] for bit in range(8)) + values["cd"]
    values.update(vos0=vos0, idgm=IDGM[corner], trim_a=TRIM_A, noise_rms=NOISE_RMS, cp=CP_SHARE * ctot,
                  temp_k=300.0)
    return values


def offset(values, code):
    """The model's trim law."""
    def artanh_x(one):
        return math.atanh((2 * one + 1) * values["trim_a"])
    return values["vos0"] - 2 * values["idgm"] * (artanh_x(code) - artanh_x(0))


def best_code(values):
    return min(range(-64, 64), key=lambda code: abs(offset(values, code)))


def reach_ends(corner):
    """Vos(0) at which codes 63 and -64 exactly cancel it."""
    values = die_values(corner, 0.0)
    return -offset(values, 63), -offset(values, -64)


class ModelDie:
    """The model as the die, with a fresh seed for every call."""

    def __init__(self, model, values, first_seed=FIRST_SEED):
        self.model, self.values = model, values
        self.seeds = itertools.count(first_seed)
        self.calls = []

    def __call__(self, code, vins):
        self.calls.append((code, list(vins)))
        return self.model.convert(self.values, vins, trim=code, seed=next(self.seeds))


#------------------------------------------------------------------------------
# Landing code
#------------------------------------------------------------------------------
CASES = [
    ("tt", 0.0, None),
    ("tt", 0.4e-3, None),
    ("tt", 23.4e-3, None),
    ("tt", -31.7e-3, None),
    ("tt", 50e-3, None),
    ("tt", -50e-3, None),
    ("tt", -1.5e-3, "top"),
    ("tt", 1.5e-3, "bottom"),
    ("ss_cold", -0.5e-3, "top"),
    ("ss_cold", 1.5e-3, "bottom"),
    ("ff_hot", -1.5e-3, "top"),
    ("ff_hot", 0.5e-3, "bottom"),
]


def case_offset(corner, shift, end):
    if end is None:
        return shift
    top, bottom = reach_ends(corner)
    return (top if end == "top" else bottom) + shift


@pytest.mark.parametrize("corner, shift, end", CASES)
def test_lands_within_one_code_of_the_best(model, corner, shift, end):
    values = die_values(corner, case_offset(corner, shift, end))
    die = ModelDie(model, values)
    result = procedure.trim_die(die)
    best = best_code(values)
    assert abs(result.code - best) <= 1
    assert abs(offset(values, result.code)) <= abs(offset(values, best)) + 1.2e-3
    assert abs(result.offset - offset(values, result.code)) < 0.4e-3
    assert result.conversions == sum(len(vins) for _, vins in die.calls) <= MOST_CONVERSIONS


def test_ends_of_the_reach_need_the_end_codes():
    for corner in IDGM:
        top, bottom = reach_ends(corner)
        assert best_code(die_values(corner, top - 0.5e-3)) >= 62
        assert best_code(die_values(corner, bottom + 0.5e-3)) <= -63
        assert 45e-3 < top < 70e-3 and -70e-3 < bottom < -45e-3


def test_offset_outside_the_reach_fails(model):
    top, _ = reach_ends("tt")
    with pytest.raises(TrimError, match="outside the trim's reach"):
        procedure.trim_die(ModelDie(model, die_values("tt", top + 8e-3)))


def test_offset_beyond_the_first_ramp_fails(model):
    with pytest.raises(TrimError, match="outside the trim's reach"):
        procedure.trim_die(ModelDie(model, die_values("tt", -0.1)))


@pytest.mark.parametrize("vos0, message", [(30e-3, "does not act"), (3e-3, "does not cancel")])
def test_trim_that_does_not_act_fails(model, vos0, message):
    values = die_values("tt", vos0)
    values["idgm"] = 0.0
    with pytest.raises(TrimError, match=message):
        procedure.trim_die(ModelDie(model, values))


#------------------------------------------------------------------------------
# Die answers
#------------------------------------------------------------------------------
def garbled(model, index, value):
    """A model die whose one code of every call is replaced."""
    die = ModelDie(model, die_values("tt", 5e-3))

    def answer(code, vins):
        codes = die(code, vins)
        codes[index] = value
        return codes
    return answer


def test_ramp_with_no_transition_fails(model):
    with pytest.raises(TrimError, match="does not convert: no 127/128 transition"):
        procedure.trim_die(lambda code, vins: [0] * len(vins))
    with pytest.raises(TrimError, match="does not convert: no 127/128 transition"):
        procedure.trim_die(lambda code, vins: [127] * len(vins))

    # Converts at code 0 only
    die = ModelDie(model, die_values("tt", 20e-3))
    with pytest.raises(TrimError, match="no 127/128 transition at trim code"):
        procedure.trim_die(lambda code, vins: die(code, vins) if code == 0 else [0] * len(vins))


def test_codes_as_a_numpy_array(model):
    listed = procedure.trim_die(ModelDie(model, die_values("tt", 8e-3)))
    arrays = ModelDie(model, die_values("tt", 8e-3))
    assert procedure.trim_die(lambda code, vins: np.array(arrays(code, vins))) == listed


@pytest.mark.parametrize("value", ["128", None, 127.5, True])
def test_code_that_is_not_an_integer_fails(model, value):
    with pytest.raises(TrimError, match="not an integer code"):
        procedure.trim_die(garbled(model, 3, value))


@pytest.mark.parametrize("value", [256, -1])
def test_code_outside_the_range_fails(model, value):
    with pytest.raises(TrimError, match="outside 0 to 255"):
        procedure.trim_die(garbled(model, 3, value))


def test_answer_that_is_not_a_list_of_codes_fails():
    with pytest.raises(TrimError, match="not a list of codes"):
        procedure.trim_die(lambda code, vins: None)
    with pytest.raises(TrimError, match="codes for"):
        procedure.trim_die(lambda code, vins: [128] * (len(vins) - 1))


@pytest.mark.parametrize("settings", [{"step": -1e-3}, {"attenuation": 1.5}, {"vcm": float("nan")}])
def test_bad_settings_fail(settings):
    with pytest.raises(TrimError):
        procedure.trim_die(lambda code, vins: [128] * len(vins), **settings)


def test_die_that_is_not_a_function_fails():
    with pytest.raises(TrimError, match="must be a function"):
        procedure.trim_die("die")


#------------------------------------------------------------------------------
# Side effects
#------------------------------------------------------------------------------
def test_trim_changes_nothing_it_is_given(model):
    values = die_values("tt", -12.3e-3)
    kept = copy.deepcopy(values)
    clean = ModelDie(model, values)
    first = procedure.trim_die(clean)
    assert values == kept

    # Same seeds, with a die that empties each list it is given
    messy = ModelDie(model, values)

    def emptying(code, vins):
        codes = messy(code, vins)
        vins.clear()
        return codes
    assert procedure.trim_die(emptying) == first
    assert values == kept
    assert messy.calls == clean.calls


def test_die_sees_plain_codes_and_voltages(model):
    die = ModelDie(model, die_values("tt", 17e-3))
    procedure.trim_die(die)
    for code, vins in die.calls:
        assert type(code) is int and -64 <= code <= 63
        assert all(type(vin) is float and 0.8 < vin < 1.0 for vin in vins)
    assert die.calls[0][0] == 0
