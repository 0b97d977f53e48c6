#------------------------------------------------------------------------------
# test_model.py    Tests of the real-number model and its trim law fit
#------------------------------------------------------------------------------
import numpy as np
import pytest

import linearity
import model
import model_run

NOISE_SEED = 7
LSB = 1 / 256


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return model_run.Model(tmp_path_factory.mktemp("model"))


def transition(icarus, values, centre=0.9, span=0.03, step=50e-6, trim=0):
    """Lowest input of a fine ramp that converts to 128 or more."""
    inputs = list(np.arange(centre - span, centre + span, step))
    codes = icarus.convert(values, inputs, trim=trim)
    above = [volts for volts, code in zip(inputs, codes) if code >= 128]
    assert above and min(above) > inputs[0]
    return min(above)


def weights_dnl(units):
    """DNL of the inner codes that binary weights of these unit counts give."""
    levels = np.array([sum(units[bit] for bit in range(8) if (code >> bit) & 1) for code in range(256)], float)
    widths = levels[2:] - levels[1:-1]
    return widths / widths.mean() - 1


#------------------------------------------------------------------------------
# Ideal converter
#------------------------------------------------------------------------------
def test_ideal_model_is_linear(icarus):
    values = model_run.ideal_parameters()
    codes = icarus.convert(values, model.ramp_inputs(0.4, 1.4))
    result = linearity.ramp_linearity(codes)
    assert result["missing"] == 0
    assert result["dnl_max"] <= 1 / model.RAMP_HITS + 1e-9
    assert result["inl_max"] <= 1 / model.RAMP_HITS + 1e-9


def test_ideal_model_meets_quantisation_limit(icarus):
    values = model_run.ideal_parameters()
    amplitude = 0.5 - LSB
    codes = icarus.sine(values, amplitude, 0.9, model.SINE_CYCLES, model.SINE_CONVERSIONS)
    limit = linearity.quantisation_limit(amplitude, 1.0)
    assert abs(linearity.sndr(codes, model.SINE_CYCLES) - limit) < 0.2


def test_dc_codes_are_ideal(icarus):
    values = model_run.ideal_parameters()
    inputs = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35]
    codes = icarus.convert(values, inputs)
    for volts, code in zip(inputs, codes):
        assert abs(code - (volts - 0.4) / LSB) <= 1


#------------------------------------------------------------------------------
# Offset sign
#------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [10e-3, -10e-3])
def test_offset_moves_the_middle_transition(icarus, offset):
    values = model_run.ideal_parameters()
    ctot = sum(values[f"c{bit}"] for bit in range(8)) + values["cd"]
    values["cp"] = 0.1 * ctot
    values["vos0"] = offset
    expected = 0.9 + offset * (ctot + values["cp"]) / ctot
    assert transition(icarus, values) == pytest.approx(expected, abs=0.1e-3)


@pytest.mark.parametrize("code", [20, -20])
def test_trim_code_moves_the_transition_by_the_law(icarus, code):
    values = model_run.ideal_parameters()
    values["idgm"], values["trim_a"] = 0.12, 0.25 / 127
    moved = model.law([code], 0.0, values["idgm"], values["trim_a"])[0]
    assert transition(icarus, values, centre=0.9 + moved, trim=code) == pytest.approx(0.9 + moved, abs=0.1e-3)


#------------------------------------------------------------------------------
# Capacitor weights
#------------------------------------------------------------------------------
def test_missing_unit_gives_the_weights_dnl(icarus):
    values = model_run.ideal_parameters()
    unit = values["cd"]
    values["c6"] = 63 * unit
    result = linearity.ramp_linearity(icarus.convert(values, model.ramp_inputs(0.4, 1.4)))
    units = [1 << bit for bit in range(8)]
    units[6] = 63
    predicted = weights_dnl(units)
    assert np.max(np.abs(result["dnl"] - predicted)) <= 2 / model.RAMP_HITS
    assert result["missing"] == int(np.count_nonzero(predicted == -1))


#------------------------------------------------------------------------------
# Kick residual
#------------------------------------------------------------------------------
def test_kick_residual_shifts_all_but_the_first_decision_once(icarus):
    values = model_run.ideal_parameters()
    values["kick_high"] = values["kick_low"] = -2e-3
    result = linearity.ramp_linearity(icarus.convert(values, model.ramp_inputs(0.4, 1.4)))
    # Only the 127/128 transition is decided by the first decision, so it alone
    # keeps its place while every other one moves 2 mV down
    shift = 2e-3 / LSB
    assert result["dnl"][126] == pytest.approx(shift, abs=2 / model.RAMP_HITS)
    assert result["dnl"][127] == pytest.approx(-shift, abs=2 / model.RAMP_HITS)
    others = np.delete(result["dnl"], [126, 127])
    assert np.max(np.abs(others)) <= 2 / model.RAMP_HITS


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------
def test_noise_is_seeded(icarus):
    values = model_run.ideal_parameters()
    values["noise_rms"] = 2e-3
    inputs = [0.9 + 0.1e-3] * 40
    first = icarus.convert(values, inputs, seed=NOISE_SEED)
    again = icarus.convert(values, inputs, seed=NOISE_SEED)
    other = icarus.convert(values, inputs, seed=NOISE_SEED + 1)
    assert first == again
    assert first != other
    assert len(set(first)) > 1


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
def test_missing_parameter_fails(icarus):
    values = model_run.ideal_parameters()
    del values["cp"]
    with pytest.raises(model_run.ModelError):
        icarus.convert(values, [0.9])


def run_file(icarus, tmp_path, text):
    path = tmp_path / "given.par"
    path.write_text(text)
    import subprocess
    done = subprocess.run(["vvp", "-N", str(icarus.binary), f"+model_parameters={path}",
                           f"+codes_file={tmp_path / 'codes'}", f"+vin_file={tmp_path / 'vin'}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("change", ["drop", "garble", "unknown", "twice", "nofile"])
def test_bad_parameter_file_stops_the_model(icarus, tmp_path, change):
    values = model_run.ideal_parameters()
    good = tmp_path / "good.par"
    model_run.write_parameters(values, good)
    lines = good.read_text().splitlines()
    (tmp_path / "vin").write_text("0.9\n")
    if change == "drop":
        lines = [line for line in lines if not line.startswith("rtop")]
    elif change == "garble":
        lines = [line.replace("9.0", "nine") if line.startswith("vcm") else line for line in lines]
    elif change == "unknown":
        lines.append("vmid 0.9")
    elif change == "twice":
        lines.append(lines[-1])
    text = "\n".join(lines) + "\n"
    if change == "nofile":
        done = __import__("subprocess").run(["vvp", "-N", str(icarus.binary), f"+model_parameters={tmp_path / 'none.par'}",
                                            f"+codes_file={tmp_path / 'codes'}", f"+vin_file={tmp_path / 'vin'}"],
                                           capture_output=True, text=True)
        status, output = done.returncode, done.stdout + done.stderr
    else:
        status, output = run_file(icarus, tmp_path, text)
    assert status != 0
    assert "model parameters" in output
    assert not (tmp_path / "codes").exists() or (tmp_path / "codes").read_text() == ""


def test_unusable_values_are_refused():
    values = model_run.ideal_parameters()
    with pytest.raises(model_run.ModelError):
        model_run.write_parameters(values | {"cp": float("nan")}, "unused.par")
    with pytest.raises(model_run.ModelError):
        model_run.write_parameters(values | {"cp": "small"}, "unused.par")


#------------------------------------------------------------------------------
# Trim law fit
#------------------------------------------------------------------------------
@pytest.mark.parametrize("vos0", [-8e-3, 0.0, 6e-3])
def test_fit_recovers_the_law(vos0):
    truth = (vos0, 0.12, 0.3 / 127)
    codes = list(model.LAW_CODES)
    (fitted_vos0, fitted_idgm, fitted_a), misfit = model.fit_law(codes, model.law(codes, *truth))
    assert fitted_vos0 == pytest.approx(vos0, abs=1e-6)
    assert fitted_idgm == pytest.approx(0.12, rel=1e-3)
    assert fitted_a == pytest.approx(0.3 / 127, rel=1e-3)
    assert misfit < 1e-6


def test_fit_refuses_a_rising_law():
    codes = list(model.LAW_CODES)
    with pytest.raises(model.ModelBenchError):
        model.fit_law(codes, -model.law(codes, 0.0, 0.12, 0.25 / 127))


def test_fit_refuses_garbled_offsets():
    with pytest.raises(model.ModelBenchError):
        model.fit_law([0, 31, 63], [0.0, float("nan"), -0.06])
    with pytest.raises(model.ModelBenchError):
        model.fit_law([0, 63], [0.0, -0.06])


@pytest.mark.parametrize("vos0, expected", [(10e-3, 10), (-10e-3, -10)])
def test_best_code_follows_the_offset_sign(vos0, expected):
    values = {"vos0": vos0, "idgm": 0.12, "trim_a": 0.25 / 127}
    step = 4 * 0.12 * 0.25 / 127
    assert abs(model.best_code(values) - round(vos0 / step)) <= 1
    assert np.sign(model.best_code(values)) == np.sign(expected)
