import math
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import blocks  # noqa: E402
import compression  # noqa: E402
import fit  # noqa: E402
from blocks import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def known():
    with open(os.path.join(CASES, "known_parameters.toml"), "rb") as handle:
        return tomllib.load(handle)


def db(value):
    return 20 * np.log10(np.abs(value))


# block data made from known parameters with the fit's own equations
FREQUENCY = np.logspace(6, math.log10(2e9), 34)
CODES = list(range(32))
LOAD = (3300.0, 0.95e-12)


def deck_load(s):
    return 1 / LOAD[0] + s * LOAD[1]


def stage_data(p):
    current = fit.stage_current(p, np.array(CODES))
    gain, drawn = fit.gain_stage_response(p, fit.S0, current, 1.0, 0.0)
    impedance, _ = fit.gain_stage_response(p, fit.S0, current, 0.0, 1.0)
    s = 2j * math.pi * FREQUENCY
    sweep_gain, sweep_drawn = fit.gain_stage_response(p, s, current[16], 1.0, 0.0)
    sweep_impedance, _ = fit.gain_stage_response(p, s, current[16], 0.0, 1.0)
    gm = fit.stage_gm(p, current)
    return {
        "codes": CODES, "stage_current": list(current), "replica_current": list(current / p["mirror"]),
        "dac_supply": [40e-6] * 32, "gain": list(gain), "drawn": list(drawn), "impedance": list(impedance),
        "noise": list(np.sqrt(p["noise_o2"] + p["noise_o2_per_gm"] * gm) * np.abs(impedance)),
        "sweep": (list(FREQUENCY), list(sweep_gain), list(sweep_drawn), list(sweep_impedance)),
    }


def core_data(p):
    s = 2j * math.pi * FREQUENCY
    impedance, o1_gain = fit.input_response(p, s)
    point_impedance, point_o1 = fit.input_response(p, fit.S0)
    factor = 1 + p["noise_in"] * fit.SOURCE_OHM / (4 * fit.BOLTZMANN * fit.ROOM_K)
    return {
        "bias_supply": 0.13e-3, "core_supply": 2.5e-3, "v_iref": 0.89, "temp": 27.0,
        "impedance": point_impedance, "o1_gain": point_o1,
        "b1_gain": point_o1 * fit.follower_gain(p, fit.S0, deck_load(fit.S0)),
        "z_b1": 1 / (fit.follower_admittance(p, fit.S0) + deck_load(fit.S0)),
        "noise_total": math.sqrt(factor) * 3e-9, "noise_source": 3e-9,
        "frequency": list(FREQUENCY), "sweep_impedance": list(impedance),
        "sweep_o1_gain": list(o1_gain), "sweep_b1_gain": list(o1_gain * fit.follower_gain(p, s, deck_load(s))),
        "sweep_z_b1": list(1 / (fit.follower_admittance(p, s) + deck_load(s))),
    }


def buffer_data(p):
    s = 2j * math.pi * FREQUENCY
    data = {"supply": [0.9e-3, 13.6e-3], "out_dc": p["out_dc"], "tout_dc": p["tout_dc"]}
    out_gain = [fit.buffer_gain(p, fit.S0, mode) for mode in (0, 1)]
    data["out_gain"] = out_gain
    data["tout_gain"] = [0j, out_gain[1] * fit.test_path_gain(p, fit.S0)]
    data["z_out"] = [1 / (fit.buffer_admittance(p, fit.S0, mode) + fit.mixer_admittance(fit.S0)) for mode in (0, 1)]
    data["z_tout"] = [1 / (fit.tout_admittance(p, fit.S0, mode) + fit.tester_admittance(fit.S0)) for mode in (0, 1)]
    data["noise"] = math.sqrt(p["noise_out"]) * abs(data["z_out"][0])
    for mode, name in ((0, "normal"), (1, "test")):
        gain = fit.buffer_gain(p, s, mode)
        tout = gain * fit.test_path_gain(p, s) if mode else 0 * gain
        z = 1 / (fit.buffer_admittance(p, s, mode) + fit.mixer_admittance(s))
        data[f"sweep_{name}"] = (list(FREQUENCY), list(gain), list(tout), list(z))
    return data


@pytest.fixture(scope="module")
def fitted():
    p = known()
    stage = stage_data(p)
    stage_params, _ = fit.fit_gain_side(stage, p["c_gin"])
    params, costs = fit.fit_blocks(stage_params, core_data(p), buffer_data(p), stage, p["c_pad"], LOAD)
    return p, params


# stage equations against hand results
def test_input_without_feedback_is_cin_into_g1_and_cx():
    p = dict(c_pad=0.5e-12, c_in=70e-12, c_x=2e-12, g_1=4e-3, a_1=0.0, tau_o1=1e-10, tau_fb=1e-7)
    s = fit.S0
    expected = 1 / (s * p["c_pad"] + 1 / (1 / (s * p["c_in"]) + 1 / (p["g_1"] + s * p["c_x"])))
    impedance, o1_gain = fit.input_response(p, s)
    assert impedance == pytest.approx(expected, rel=1e-12)
    assert o1_gain == 0


def test_feedback_lowers_the_input_resistance_by_one_plus_the_gain():
    # with Cin and the pad gone, Rin is 1 / (g_1 (1 + a_1)) well inside the band
    p = dict(c_pad=0.0, c_in=1.0, c_x=0.0, g_1=4e-3, a_1=5.0, tau_o1=1e-18, tau_fb=1.0)
    impedance, o1_gain = fit.input_response(p, fit.S0)
    assert impedance.real == pytest.approx(1 / (4e-3 * 6), rel=1e-6)
    assert o1_gain == pytest.approx(-5.0, rel=1e-6)


def test_gain_stage_is_an_inverting_gm_into_its_load():
    # gates fully coupled, no feedback resistor to speak of and no cascode pole: A = -gm Z
    p = dict(known(), share=0.0, tau_8=1e-30, c_8=1.0, g_r8=1e-30, c_g8=0.0, c_7=1e-30, g_r7=1e-30, c_m=0.0)
    current = 300e-6
    gm = fit.stage_gm(p, current)
    s = fit.S0
    load = p["g_o2"] + p["g_o2_per_amp"] * current + s * p["c_o2"] + s * p["c_s"] / (1 + s * p["r_s"] * p["c_s"])
    gain, _ = fit.gain_stage_response(p, s, current)
    assert gain == pytest.approx(-gm / load, rel=1e-6)
    assert gm == pytest.approx(p["gm_ref"] * (300 / 225) ** 0.87, rel=1e-12)


def test_follower_into_a_load():
    p = dict(g_5=12e-3, tau_5=1e-30, c_b1=0.0, a_5=1.0, tau_g5=1.0)
    assert fit.follower_gain(p, fit.S0, 4e-3) == pytest.approx(12 / 16, rel=1e-6)


def test_output_follower_into_the_mixer():
    p = dict(g_fn=6e-3, tau_fn=1e-30, c_out=0.0, a_ob=1.0, tau_cc=1.0, r_tap=100.0, c_tap=1e-12)
    s = fit.S0
    assert fit.buffer_gain(p, s) == pytest.approx(6e-3 / (6e-3 + 1 / 5e3 + s * 0.5e-12), rel=1e-6)


# DAC law
@pytest.mark.parametrize("order", [1, -1])
def test_dac_law_is_recovered(order):
    codes = np.arange(32)[::order]
    replica = 2.25e-6 * (9.2 + codes)
    dac = fit.fit_dac(codes, replica, 4.0 * replica)
    assert dac["pedestal"] == pytest.approx(9.2, abs=1e-9)
    assert dac["i_unit"] == pytest.approx(2.25e-6, rel=1e-9)
    assert dac["mirror"] == pytest.approx(4.0, rel=1e-9)


def test_falling_replica_current_is_refused():
    codes = np.arange(32)
    with pytest.raises(ModelError, match="does not rise"):
        fit.fit_dac(codes, 1e-4 - 1e-6 * codes, 4e-4 - 4e-6 * codes)


# fit of known block data
def test_chain_gain_is_recovered_at_every_code(fitted):
    p, params = fitted
    truth = db(fit.chain_gain(p, fit.S0, np.array(CODES)))
    model = db(fit.chain_gain(params, fit.S0, np.array(CODES)))
    assert truth[0] == pytest.approx(12.0, abs=1.0)
    assert np.max(np.abs(model - truth)) < 0.02


def test_gain_stage_law_is_recovered(fitted):
    p, params = fitted
    assert params["pedestal"] == pytest.approx(9.2, abs=1e-6)
    assert params["mirror"] == pytest.approx(4.0, rel=1e-6)
    assert params["alpha"] == pytest.approx(0.87, abs=0.01)
    assert fit.stage_gm(params, 300e-6) == pytest.approx(fit.stage_gm(p, 300e-6), rel=0.01)


def test_input_impedance_is_recovered(fitted):
    p, params = fitted
    truth, _ = fit.input_response(p, fit.S0)
    model, _ = fit.input_response(params, fit.S0)
    assert abs(model - truth) / abs(truth) < 0.01


def test_output_and_test_path_are_recovered(fitted):
    p, params = fitted
    assert fit.buffer_gain(params, fit.S0) == pytest.approx(fit.buffer_gain(p, fit.S0), rel=0.01)
    assert abs(fit.test_path_gain(params, fit.S0)) == pytest.approx(abs(fit.test_path_gain(p, fit.S0)), rel=1e-6)
    assert params["g_ft"] == pytest.approx(0.12, rel=1e-6)
    assert params["c_tout"] == pytest.approx(2.2e-12, rel=1e-6)
    assert params["r_tap"] == pytest.approx(90.0, rel=1e-6)
    assert params["c_tap"] == pytest.approx(0.32e-12, rel=1e-6)
    assert params["v_tout"] == pytest.approx(0.85)
    # out's DC level with the 5 kohm mixer load is the measured 0.7 V
    assert params["v_out"] * params["g_fn"] / (params["g_fn"] + 1 / fit.MIXER_OHM) == pytest.approx(0.7)


def test_noise_is_recovered(fitted):
    p, params = fitted
    assert params["noise_in"] == pytest.approx(p["noise_in"], rel=1e-6)
    assert params["noise_out"] == pytest.approx(p["noise_out"], rel=1e-6)
    gm = fit.stage_gm(params, 300e-6)
    assert params["noise_o2"] + params["noise_o2_per_gm"] * gm == pytest.approx(
        p["noise_o2"] + p["noise_o2_per_gm"] * fit.stage_gm(p, 300e-6), rel=0.02)


def test_reference_and_supply(fitted):
    _, params = fitted
    assert params["i_ref_fit"] == pytest.approx(10e-6)
    assert params["r_iref"] == pytest.approx(0.89 / 10e-6)
    assert params["i_dd"] == pytest.approx(0.13e-3 + 2.5e-3 + 40e-6 + 0.9e-3)
    assert params["i_dd_test"] == pytest.approx(12.7e-3)


def test_noise_factor_of_two_gives_the_source_noise():
    # a core noise factor of 2 is a current at rfin as large as the 290 K source's own
    noise = fit.fit_noise(math.sqrt(2), 1.0, [1e-9, 2e-9], [100, 100], [1e-3, 2e-3], 1e-9, 100)
    assert noise["noise_in"] == pytest.approx(4 * fit.BOLTZMANN * 290 / 50, rel=1e-9)
    assert noise["noise_o2_per_gm"] == pytest.approx(3e-22 / 1e-3, rel=1e-6)
    assert noise["noise_o2"] == pytest.approx(0.0, abs=1e-30)


def test_core_quieter_than_its_source_is_refused():
    with pytest.raises(ModelError, match="not above 1"):
        fit.fit_noise(0.9, 1.0, [1e-9, 2e-9], [100, 100], [1e-3, 2e-3], 1e-9, 100)


def test_iref_law():
    assert fit.iref_at(27) == pytest.approx(10e-6)
    assert fit.iref_at(85) == pytest.approx(10e-6 * (0.7 * 358.15 / 300.15 + 0.3))


# card
def test_card_lists_every_parameter(fitted):
    _, params = fitted
    text = fit.card(params)
    assert text.startswith(".model mitvga_fit mitvga")
    assert "+ pedestal=9.2" in text


def test_card_refuses_a_missing_or_broken_parameter(fitted):
    _, params = fitted
    with pytest.raises(ModelError, match="missing"):
        fit.card({key: value for key, value in params.items() if key != "gm_ref"})
    with pytest.raises(ModelError, match="not finite"):
        fit.card(dict(params, gm_ref=float("nan")))


# limiters and compression
def test_fundamental_of_a_known_tone():
    time = np.arange(4000) / fit.F0 / 40
    values = 0.4 + 0.25 * np.sin(2 * math.pi * fit.F0 * time + 0.3) + 0.05 * np.sin(4 * math.pi * fit.F0 * time)
    tone = compression.fundamental(time, values, 0, 100 / fit.F0)
    assert abs(tone) == pytest.approx(0.25, rel=1e-6)


def test_fundamental_from_a_waveform_file():
    time, (first, second) = compression.read_waveforms(os.path.join(CASES, "waveform_good.dat"), 2)
    assert abs(compression.fundamental(time, first, 5 / fit.F0, 25 / fit.F0)) == pytest.approx(0.25, rel=1e-3)
    assert abs(compression.fundamental(time, second, 5 / fit.F0, 25 / fit.F0)) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("waveform_short.dat", "rows"),
    ("waveform_garbled.dat", "unreadable"),
    ("absent.dat", "unreadable"),
])
def test_broken_waveform_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        compression.read_waveforms(os.path.join(CASES, name), 2)


def test_waveform_shorter_than_its_staircase_fails():
    time, (first, _) = compression.read_waveforms(os.path.join(CASES, "waveform_good.dat"), 2)
    with pytest.raises(ModelError, match="before"):
        compression.step_amplitudes(time, first, steps=3)


def test_compression_point_is_interpolated():
    levels = [-30, -28, -26, -24, -22]
    assert compression.compression_point(levels, [20.0, 20.0, 19.5, 18.5, 17.0]) == pytest.approx(-25.0)
    assert compression.compression_point(levels, [20.0, 20.2, 20.1, 19.5, 19.1]) is None


def test_compression_levels_must_rise():
    with pytest.raises(ModelError, match="rise"):
        compression.compression_point([-20, -30, -40], [20.0, 19.0, 18.0])


def test_limiter_is_linear_when_small_and_clips_when_large():
    assert compression.describing_gain(1e-4, 0.5, 0.0, 1.0)[0] == pytest.approx(1.0, rel=1e-6)
    # a hard clip at L driven to 4 L passes about (4 / pi) L / (4 L) of the tone
    assert compression.describing_gain(2.0, 0.5, 0.0, 5.0)[0] == pytest.approx(4 / math.pi / 4, rel=0.03)


def test_limiter_expands_before_its_knee():
    assert compression.describing_gain(0.2, 0.5, 0.5, 3.0)[0] > 1.0
    assert compression.describing_gain(0.2, 0.5, -0.5, 3.0)[0] < 1.0


def test_limiter_fit_recovers_a_known_limiter():
    amplitude = np.geomspace(0.01, 1.5, 14)
    change = 20 * np.log10(compression.describing_gain(amplitude, 0.6, 0.2, 2.0))
    level, expansion, knee, _ = compression.fit_limiter(amplitude, change)
    assert level == pytest.approx(0.6, rel=0.02)
    assert expansion == pytest.approx(0.2, abs=0.03)
    assert knee == pytest.approx(2.0, rel=0.05)


# ngspice output
def test_chain_log_known_values():
    chain = blocks.read_chain(read_case("chain_good.log"))
    assert chain["gain_db"][0] == pytest.approx(12.0, abs=1e-6)
    assert chain["gain_db"][31] == pytest.approx(12.0 + 0.375 * 31, abs=1e-6)
    assert chain["s11_db"] == {0: -14.5, 31: -14.25}
    assert chain["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert chain["test_db"] - chain["gain_db"][16] == pytest.approx(-2.75, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("chain_missing_code.log", "missing for codes \\[7\\]"),
    ("chain_garbled.log", "unreadable row"),
    ("chain_no_noise.log", "noise row"),
    ("chain_no_test.log", "test-mode row"),
    ("chain_empty.log", "no chain_gain rows"),
])
def test_broken_chain_log_fails(name, message):
    with pytest.raises(ModelError, match=message):
        blocks.read_chain(read_case(name))


def test_row_printed_twice_fails():
    log = read_case("chain_good.log") + "row chain_s11 31 -14.25\n"
    with pytest.raises(ModelError, match="twice"):
        blocks.read_chain(log)


def test_non_finite_row_fails():
    with pytest.raises(ModelError, match="non-finite"):
        blocks.rows("row gain 3 1e999 1.0\n")


def test_wire_loads_of_the_top_level():
    loads = blocks.wire_loads(os.path.join(ROOT, "cells", "mitvga.spice"))
    assert sum(value for _, value in loads["rfin"]) == pytest.approx(0.56e-12)
    assert ("vdd", pytest.approx(29e-15)) in loads["out"]


def test_missing_top_level_fails(tmp_path):
    with pytest.raises(ModelError, match="no top level"):
        blocks.wire_loads(str(tmp_path / "mitvga.spice"))


@pytest.mark.parametrize("model, transistors, worst", [(0.3, 0.0, 0.3), (-0.3, 0.0, 0.3)])
def test_gain_error_is_the_largest_difference_of_either_sign(model, transistors, worst):
    base = {"s11_db": {0: -14, 31: -14}, "nf_db": 5.0, "test_db": 18.0, "ip1db_dbm": -25, "expansion_db": 0}
    model_gains = {k: 12 + 0.4 * k + (model if k == 9 else 0.05) for k in range(32)}
    transistor_gains = {k: 12 + 0.4 * k + transistors for k in range(32)}
    result, errors = bench.figures(dict(base, gain_db=model_gains), dict(base, gain_db=transistor_gains))
    assert result["gain_error_db"] == pytest.approx(worst)
    assert result["gain_error_code"] == 9
    assert errors[9] == pytest.approx(model)


# failed simulations
def fake_ngspice(monkeypatch, folder):
    monkeypatch.setenv("PATH", os.path.join(CASES, folder) + os.pathsep + os.environ["PATH"])


def test_failed_ngspice_run_raises(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "ngspice_fails")
    with pytest.raises(ModelError, match="exit 1"):
        blocks.run_deck("title\n.end\n", str(tmp_path), "deck")


@pytest.mark.parametrize("folder", ["ngspice_fails", "ngspice_garbled"])
def test_bench_exits_non_zero_without_a_figure(monkeypatch, tmp_path, folder):
    fake_ngspice(monkeypatch, folder)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core rfin o1 fb b1 ib_m2 ib_rep ib_isb vdd vss\n.ends core\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "gain_error_db" not in result.stdout


# the compiled model against its own equations
needs_tools = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")),
                                 reason="openvaf or ngspice is not installed")


def run_model(folder, params):
    osdi = bench.compile_model(folder)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(".temp 27\n.param vdd=1.8\n")
    deck = blocks.chain_deck("mitvga model check", blocks.model_lines(header, fit.card(params)), osdi)
    return blocks.read_chain(blocks.run_deck(deck, folder, "model_check"))


@needs_tools
def test_compiled_model_follows_its_equations(fitted, tmp_path):
    _, params = fitted
    chain = run_model(str(tmp_path), params)
    expected = db(fit.chain_gain(params, fit.S0, np.array(CODES)))
    assert max(abs(chain["gain_db"][k] - expected[k]) for k in CODES) < 0.01


@needs_tools
def test_compiled_model_noise_factor_of_two(fitted, tmp_path):
    # the core's noise alone, as large as the 290 K source's, must read 3.01 dB
    _, params = fitted
    quiet = dict(params, noise_in=4 * fit.BOLTZMANN * 290 / 50, noise_o2=0.0, noise_o2_per_gm=0.0, noise_out=0.0)
    chain = run_model(str(tmp_path), quiet)
    assert chain["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.005)


@needs_tools
def test_compiled_model_drives_tout_only_in_test_mode(fitted, tmp_path):
    _, params = fitted
    folder = str(tmp_path)
    osdi = bench.compile_model(folder)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(".temp 27\n.param vdd=1.8\n")
    body = [f"pre_osdi {osdi}"]
    for mode in (0, 1):
        body += [f"alterparam test = {mode}", "reset", f"ac lin 1 {fit.F0} {fit.F0}",
                 *blocks.echo_rows("tout", ["abs(v(tester)/v(rfin))", "abs(v(out)/v(rfin))"], code=str(mode)),
                 "destroy all"]
    deck = "\n".join(["tout check", *blocks.model_lines(header, fit.card(params)), blocks.CODE_LINES,
                      blocks.SUPPLY_LINES, "vsrc src 0 dc 0 ac 1", "rsrc src rfin 50", blocks.MIXER_LINES,
                      *blocks.control(body)]) + "\n"
    found = blocks.table(blocks.rows(blocks.run_deck(deck, folder, "tout")), "tout", 2, [0, 1])
    assert found[0][0] < 1e-3 * found[1][0]
    # in test mode tout follows out through the test path, into the tester behind its 10 nF
    expected = fit.test_path_gain(params, fit.S0) * fit.TESTER_OHM * fit.tester_admittance(fit.S0)
    assert found[1][0] / found[1][1] == pytest.approx(abs(expected), rel=1e-3)
