import json
import math
from pathlib import Path

import pytest

from lbm_measure import model, model_defaults
from lbm_measure.model import ModelError, compare, parse_figures, run, write_params
from lbm_measure.tones import MeasureError

CASES = Path(__file__).parent / "cases"

FIGURE_TEXT = """check tone in phase: 2.07846097 against 2.07846097 within 1e-06, ok
model_gain_db = 13.142725
if_amplitude_v = 4.540840640e-01
lo_feedthrough_v = 3.150669003e-03
g_rf_db = 12.041200
k_rf_db = 1.023050
g_sw_db = 3.521825
g_buf_db = -1.938200
compression_db = -1.505150
lbm_mixer_model self-check passed
"""


def known_params():
    return json.loads((CASES / "model_params_known.json").read_text())


# known answers in both simulators


def test_known_answer_in_both_simulators(tmp_path):
    result = run(known_params(), tmp_path)
    assert result.simulators == ("icarus", "verilator")
    assert set(result.compile_seconds) == {"icarus", "verilator"}

    # k_rf = (1 + 1.25) / 2 = 1.125, G_sw = 2.5 tanh(ln 2) = 1.5, c(0.1 V) = 2^(-1/4)
    gain = 4.0 * 1.125 * 1.5 * 0.8 * 2.0 ** -0.25
    figures = result.figures
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["if_amplitude_v"] == pytest.approx(0.1 * gain, rel=1e-6)
    assert figures["g_rf_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-5)
    assert figures["k_rf_db"] == pytest.approx(20 * math.log10(1.125), abs=1e-5)
    assert figures["g_sw_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-5)
    assert figures["g_buf_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-5)
    assert figures["compression_db"] == pytest.approx(-5 * math.log10(2.0), abs=1e-5)

    # LO gn 1.2 times gp in phase: lo_cm = (ln 2 / 2) * 0.2 / 2.2, feedthrough 0.1 of it
    feedthrough = 0.1 * (math.log(2.0) / 2.0) * (0.2 / 2.2)
    assert figures["lo_feedthrough_v"] == pytest.approx(feedthrough, rel=1e-6)


def test_model_runs_in_a_folder_named_with_plus_signs(tmp_path):
    # signoff names the folder of a run of several benches with "+" between them
    folder = tmp_path / "mixer.sim.conversion+lo_balun+" / "model" / "tt"
    result = run(known_params(), folder)
    gain = 4.0 * 1.125 * 1.5 * 0.8 * 2.0 ** -0.25
    assert result.figures["model_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_broken_model_fails_in_both_simulators(tmp_path, monkeypatch):
    source = model.SOURCES[0].read_text()
    broken = source.replace("* compression * rf_i;", "* compression * -rf_i;")
    assert broken != source
    (tmp_path / "lbm_mixer_model.sv").write_text(broken)
    monkeypatch.setattr(model, "SOURCES", (tmp_path / "lbm_mixer_model.sv", model.SOURCES[1]))

    for simulator in model.SIMULATORS:
        with pytest.raises(ModelError, match="exited"):
            run(known_params(), tmp_path / simulator, simulators=(simulator,))


def test_missing_simulator_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not on PATH"):
        run(known_params(), tmp_path / "run", simulators=("icarus",))


# parameters


def test_params_file_has_every_parameter(tmp_path):
    path = write_params(known_params(), tmp_path / "params.svh")
    lines = path.read_text().splitlines()
    assert "localparam real G_RF = 4.0;" in lines
    assert "localparam real LO_AMP_V = 0.6931471805599453;" in lines
    assert sum(line.startswith("localparam real ") for line in lines) == len(model.PARAMETERS)


def test_missing_key_is_refused(tmp_path):
    params = known_params()
    del params["rapp_p"]
    with pytest.raises(ModelError, match="rapp_p"):
        write_params(params, tmp_path / "params.svh")
    with pytest.raises(MeasureError, match="rapp_p"):
        run(params, tmp_path / "run")
    assert not (tmp_path / "params.svh").exists()


def test_value_not_finite_is_refused(tmp_path):
    for value in (float("nan"), float("inf"), "4.0", None, True):
        params = dict(known_params(), g_rf=value)
        with pytest.raises(ModelError, match="g_rf"):
            write_params(params, tmp_path / "params.svh")


# simulator output


def test_figures_are_parsed():
    figures = parse_figures(FIGURE_TEXT)
    assert figures["model_gain_db"] == 13.142725
    assert figures["lo_feedthrough_v"] == 3.150669003e-03
    model.check_passed(FIGURE_TEXT)


@pytest.mark.parametrize(
    "garbled",
    [
        "model_gain_db = 13.14x2725",
        "model_gain_db = nan",
        "model_gain_db = inf",
        "model_gain_db =",
        "model gain db = 13.142725",
        "model_gain_db = 13.1 dB",
    ],
)
def test_garbled_line_is_refused(garbled):
    text = FIGURE_TEXT.replace("model_gain_db = 13.142725", garbled)
    with pytest.raises(ModelError, match="not a name = number line|not finite"):
        parse_figures(text)


def test_missing_or_repeated_figure_is_refused():
    with pytest.raises(ModelError, match="no figure k_rf_db"):
        parse_figures(FIGURE_TEXT.replace("k_rf_db = 1.023050\n", ""))
    with pytest.raises(ModelError, match="twice"):
        parse_figures(FIGURE_TEXT + "g_buf_db = -1.938200\n")


def test_failed_self_check_is_refused():
    with pytest.raises(ModelError, match="self-check passed"):
        model.check_passed(FIGURE_TEXT.replace("lbm_mixer_model self-check passed\n", ""))
    with pytest.raises(ModelError, match="FAILED"):
        model.check_passed("check gain_db: 3 against 6 within 0.001, FAILED\n" + FIGURE_TEXT)


# agreement of the simulators


def test_agreement_within_tolerance():
    first = parse_figures(FIGURE_TEXT)
    second = dict(first, model_gain_db=first["model_gain_db"] + 0.0009,
                  lo_feedthrough_v=first["lo_feedthrough_v"] * (1 + 9e-7))
    compare(first, second)
    compare(second, first)


@pytest.mark.parametrize(
    "name, value",
    [
        ("model_gain_db", 13.142725 + 0.002),
        ("compression_db", -1.505150 - 0.0011),
        ("lo_feedthrough_v", 3.150669003e-03 * (1 + 2e-6)),
        ("if_amplitude_v", -4.540840640e-01),
    ],
)
def test_disagreement_is_caught_in_both_orders(name, value):
    first = parse_figures(FIGURE_TEXT)
    second = dict(first, **{name: value})
    with pytest.raises(ModelError, match=name):
        compare(first, second)
    with pytest.raises(ModelError, match=name):
        compare(second, first, ("verilator", "icarus"))


def test_figure_in_one_simulator_only_is_caught():
    first = parse_figures(FIGURE_TEXT)
    second = dict(first, extra_db=1.0)
    with pytest.raises(ModelError, match="extra_db"):
        compare(first, second)
    with pytest.raises(ModelError, match="extra_db"):
        compare(second, first)


def test_command_line_fails_on_missing_key(tmp_path, capsys):
    params = known_params()
    del params["ft_gain"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert model.main([str(path), str(tmp_path / "run")]) == 1
    assert "ft_gain" in capsys.readouterr().err



# defaults written from a model bench run

RUN = ["--corner", "tt", "--commit", "1234567"]


def test_defaults_are_written_from_a_run(tmp_path, monkeypatch):
    source = tmp_path / "lbm_mixer_model.sv"
    source.write_text(model.SOURCES[0].read_text())
    path = tmp_path / "params.json"
    path.write_text(json.dumps(known_params()))
    assert model_defaults.main([str(path), *RUN, "--model", str(source)]) == 0

    text = source.read_text()
    assert "parameters at tt, from signoff sim signoff/mixer.toml model --corner tt at commit 1234567," in text
    assert "parameter real RAPP_SAT_V         = 0.1,  // Rapp fit" in text
    assert "parameter real G_SW_MAX           = 2.5,  // tanh fit" in text
    expected = {name: float(known_params()[name]) for name, _ in model_defaults.SOURCES}
    assert model_defaults.defaults(text) == expected

    # the rewritten model still builds and passes its self-check
    monkeypatch.setattr(model, "SOURCES", (source, model.SOURCES[1]))
    run(known_params(), tmp_path / "run", simulators=("icarus",))


def test_committed_defaults_are_the_generators_own():
    text = model.SOURCES[0].read_text()
    notes = [line for line in text.splitlines() if model_defaults.NOTE in line]
    assert len(notes) == 1
    commit = notes[0].rstrip(",").rsplit(" at commit ", 1)[-1]
    assert notes[0].strip() == model_defaults.note("tt", commit) + ","
    assert model_defaults.rewrite(text, model_defaults.defaults(text), "tt", commit) == text


def test_defaults_refuse_a_missing_parameter_or_a_model_without_its_list(tmp_path, capsys):
    original = model.SOURCES[0].read_text()
    source = tmp_path / "lbm_mixer_model.sv"
    source.write_text(original)
    params = known_params()
    del params["rapp_p"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert model_defaults.main([str(path), *RUN, "--model", str(source)]) == 1
    assert "rapp_p" in capsys.readouterr().err
    assert source.read_text() == original

    path.write_text(json.dumps(known_params()))
    source.write_text(original.replace("module lbm_mixer_model #(", "module lbm_mixer_model ("))
    assert model_defaults.main([str(path), *RUN, "--model", str(source)]) == 1
    assert "parameter list" in capsys.readouterr().err
