# ==============================================================================
# test_model.py   Cascade, fits, detector law and parameter set of the model
# ==============================================================================

import json
import math

import numpy as np
import pytest

from lna import model
from lna.model import (KTAP_DB, TONE_LEVELS_DBM, Detector, ModelError, Parameters, Stage,
                       StageTable, cascade, dbm_to_amplitude, fit_detector, fit_stage, gain_read_db,
                       iip3_dbm, read_parameters, tap_amplitude, two_tone)

CORE   = Stage(4 - 3j, -200 + 50j)
BUFFER = Stage(0.6 + 0.1j, -30 - 5j)


# ---- Cascade -------------------------------------------------------------------

def test_cascade_by_hand():
    # c1 = a1*b1, c3 = a3*b1 + b3*a1*|a1|^2 with |a1|^2 = 25
    macro = cascade(CORE, BUFFER)
    assert macro.a1 == pytest.approx(2.7 - 1.4j, abs=1e-12)
    assert macro.a3 == pytest.approx((-125 + 10j) + (-3375 + 1750j), abs=1e-9)

    # sqrt((4/3)*|c1/c3|) as the incident wave, P = A^2/(2*50)
    amplitude = math.sqrt(4.0 / 3.0 * abs(2.7 - 1.4j) / abs(-3500 + 1760j))
    assert iip3_dbm(macro) == pytest.approx(10 * math.log10(amplitude**2 / 100 / 1e-3), abs=1e-9)
    assert iip3_dbm(macro) == pytest.approx(-19.85, abs=0.01)


@pytest.mark.parametrize("wrong", ["core_a3", "buffer_a3"])
def test_cascade_catches_a_swapped_sign(wrong):
    core = Stage(CORE.a1, -CORE.a3) if wrong == "core_a3" else CORE
    buffer = Stage(BUFFER.a1, -BUFFER.a3) if wrong == "buffer_a3" else BUFFER
    assert abs(cascade(core, buffer).a3 - cascade(CORE, BUFFER).a3) > 200


def test_cascade_matches_the_composed_stages():
    # Gain compression of second(first(x)) at small x against the cascade's terms
    macro = cascade(CORE, Stage(BUFFER.a1, BUFFER.a3, 40 + 10j))
    composed = lambda x: Stage(BUFFER.a1, BUFFER.a3, 40 + 10j).respond(CORE.respond(x)) / x
    for amplitude in (1e-3, 2e-3):
        assert composed(amplitude) == pytest.approx(macro.gain(amplitude), rel=1e-7)


def test_two_tone_products_of_a_cubic():
    stage = Stage(5.0, -120.0)
    amplitude = dbm_to_amplitude(-40.0)
    products = two_tone([stage], amplitude)
    assert products[1][0] == pytest.approx(5.0 * amplitude, rel=1e-3)
    assert products[3][0] == pytest.approx(products[3][1], rel=1e-9)
    assert products[3][1] == pytest.approx(0.75 * 120.0 * amplitude**3, rel=1e-3)
    assert products[5][1] < 1e-6 * products[3][1]
    measured = -40.0 + 20 * math.log10(products[1][1] / products[3][1]) / 2
    assert measured == pytest.approx(iip3_dbm(stage), abs=0.01)


def test_two_tone_cascade_equals_its_stage():
    amplitude = dbm_to_amplitude(-35.0)
    split = two_tone([CORE, BUFFER], amplitude)
    whole = two_tone([cascade(CORE, BUFFER)], amplitude)
    assert split[3][1] == pytest.approx(whole[3][1], rel=1e-2)


def test_blocker_desensitises_by_three_halves_of_the_cubic():
    stage = Stage(5.0, -100.0, 2000.0)
    assert stage.desensitised(0.02) == pytest.approx(5.0 - 1.5 * 100 * 4e-4 + 1.875 * 2000 * 1.6e-7,
                                                     rel=1e-12)


def test_p1db_of_a_compressive_cubic():
    # (3/4)*|a3/a1|*A^2 = 1 - 10^(-1/20) at the 1 dB point
    core = Stage(5.0, -400.0)
    parameters_set = Parameters(corner="tt", core=core, buffer=Stage(1.0, 0.0), taps={},
                                blockers={}, nf_db=0, nf_core_db=0, nf_band_db=0, detectors={})
    expected = model.amplitude_to_dbm(math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * 400 / 5.0)))
    levels = np.arange(-40.0, 0.01, 0.01)
    assert model.input_p1db(parameters_set, levels) == pytest.approx(expected, abs=0.01)


# ---- Stage tables --------------------------------------------------------------

WIDE = np.array([dbm_to_amplitude(level) for level in model.WIDE_LEVELS_DBM])


def test_table_follows_a_power_law_between_its_levels():
    # A gain of 3j*(A/A0)^-0.5 is a straight line in log gain, so any level reads exactly
    gains = 3j * (WIDE / WIDE[0]) ** -0.5
    table = StageTable(tuple(WIDE), tuple(gains))
    level = dbm_to_amplitude(-6.25)
    assert complex(table.gain(level)) == pytest.approx(3j * (level / WIDE[0]) ** -0.5, rel=1e-9)
    assert complex(table.gain(WIDE[0] / 10)) == pytest.approx(3j, rel=1e-12)


def test_table_tracks_a_compressive_stage():
    # 0.7 dB of compression at -11.25 dBm, read to 0.01 dB midway between levels
    stage = Stage(7.6 + 6.4j, -300 + 80j, 5e3)
    levels = WIDE[WIDE <= dbm_to_amplitude(-10.0)]
    table = StageTable(tuple(levels), tuple(stage.gain(levels)))
    for level in (-38.75, -26.25, -16.25, -11.25):
        amplitude = dbm_to_amplitude(level)
        assert complex(table.gain(amplitude)) == pytest.approx(complex(stage.gain(amplitude)),
                                                               rel=1.2e-3)


def test_table_refuses_a_level_above_its_top():
    table = StageTable(tuple(WIDE), tuple(np.full(WIDE.size, 2.0 + 0j)))
    with pytest.raises(ModelError):
        table.gain(WIDE[-1] * 1.01)


@pytest.mark.parametrize("amplitudes, gains", [
    ((0.01, 0.02), (1, 1)),
    ((0.01, 0.02, float("nan")), (1, 1, 1)),
    ((0.01, 0.03, 0.02), (1, 1, 1)),
    ((0.01, 0.02, 0.03), (1, 0, 1)),
    ((0.01, 0.02, 0.03), (1, 1)),
])
def test_table_refuses_bad_levels(amplitudes, gains):
    with pytest.raises(ModelError):
        StageTable(amplitudes, gains)


def tone_rows(core, buffer, levels_dbm):
    rows = []
    for level in levels_dbm:
        wave = complex(dbm_to_amplitude(level)) * np.exp(0.3j)
        drain = core.respond(wave)
        rows.append((level, wave, 0j, drain, buffer.respond(drain)))
    return rows


def test_table_cascade_passes_its_own_levels():
    core, buffer = Stage(7.6 + 6.4j, -300 + 80j), Stage(0.66 - 0.03j, -2.0 + 0.3j, 5 - 1j)
    levels = [-40.0, -30.0, -20.0, -17.5, -15.0]
    stages = model.table_stages(tone_rows(core, buffer, levels))
    composed = {level: 20 * math.log10(abs(buffer.respond(core.respond(dbm_to_amplitude(level))))
                                       / dbm_to_amplitude(level))
                for level in levels}
    for level in levels:
        assert model.compression_db(None, level, stages) == pytest.approx(composed[level],
                                                                          abs=1e-9)
    assert model.small_signal_db(None, stages) == pytest.approx(composed[-40.0], abs=1e-9)


def test_table_p1db_matches_the_polynomial():
    core, buffer = Stage(5.0 + 0j, -400.0 + 0j), Stage(1.0 + 0j, 0j)
    stages = model.table_stages(tone_rows(core, buffer, model.WIDE_LEVELS_DBM[:11]))
    expected = model.amplitude_to_dbm(math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * 400 / 5.0)))
    levels = np.arange(-40.0, -15.0, 0.01)
    assert model.input_p1db(None, levels, stages) == pytest.approx(expected, abs=0.02)


def test_table_needs_a_rising_drain():
    # A core that folds over gives DRN amplitudes that fall again
    rows = tone_rows(Stage(5.0 + 0j, -4e3 + 0j), Stage(1.0 + 0j, 0j), [-40, -30, -20, -17.5])
    with pytest.raises(ModelError):
        model.table_stages(rows)


# ---- Fit -----------------------------------------------------------------------

LEVELS = np.array([dbm_to_amplitude(level) for level in TONE_LEVELS_DBM])


def test_fit_recovers_a_known_cubic():
    stage = Stage(5.8 + 4.9j, -900 + 2100j)
    for order in (3, 5):
        fitted = fit_stage(LEVELS, stage.gain(LEVELS), order=order)
        assert fitted.a1 == pytest.approx(stage.a1, rel=1e-9)
        assert fitted.a3 == pytest.approx(stage.a3, rel=1e-6)
        assert abs(fitted.a5) < 1e-3 * abs(stage.a3) / LEVELS[-1] ** 2


def test_fit_with_a_fifth_order_term():
    stage = Stage(5.8 + 4.9j, -900 + 2100j, 4e5 - 2e5j)
    fitted = fit_stage(LEVELS, stage.gain(LEVELS), order=5)
    assert fitted.a3 == pytest.approx(stage.a3, rel=1e-6)
    assert fitted.a5 == pytest.approx(stage.a5, rel=1e-6)

    # Without the fifth-order term the cubic is pulled off by the top level
    biased = fit_stage(LEVELS, stage.gain(LEVELS), order=3)
    assert abs(biased.a3 - stage.a3) > 0.05 * abs(stage.a3)


@pytest.mark.parametrize("levels, gains", [
    ([0.01, 0.02, 0.03], [1, 1, 1]),
    ([0.01, 0.02, 0.03, float("nan")], [1, 1, 1, 1]),
    ([0.01, 0.02, -0.03, 0.04], [1, 1, 1, 1]),
    ([0.01, 0.02, 0.03, 0.04], [1, 1, 1]),
])
def test_fit_refuses_bad_levels(levels, gains):
    with pytest.raises(ModelError):
        fit_stage(levels, gains, order=5)


def test_phasor_of_a_sine():
    time = np.arange(0, 20 / model.FC_HZ, 1 / (100 * model.FC_HZ))
    values = 0.3 * np.sin(2 * np.pi * model.FC_HZ * time) + 0.1
    phasor = model.phasors(time, values, [model.FC_HZ, 2 * model.FC_HZ], 0, time[-1])[0]
    assert phasor == pytest.approx(-0.3j, abs=1e-9)


# ---- Detector law --------------------------------------------------------------

def test_tap_ratio():
    assert tap_amplitude(0.11, "output") == pytest.approx(0.03, abs=1e-12)
    assert tap_amplitude(0.11, "input") == pytest.approx(0.11, abs=1e-12)
    with pytest.raises(ModelError):
        tap_amplitude(0.11, "middle")


def test_gain_read_in_both_tap_orders():
    # 10*log10(2) + 20*log10(11/3) and 10*log10(1/2) + 20*log10(11/3)
    assert KTAP_DB == pytest.approx(11.2854, abs=1e-4)
    assert gain_read_db(-0.004, -0.008) == pytest.approx(14.2957, abs=1e-4)
    assert gain_read_db(-0.008, -0.004) == pytest.approx(8.2751, abs=1e-4)


@pytest.mark.parametrize("readings", [(0.004, -0.008), (-0.004, 0.0), (0.0, -0.008)])
def test_gain_read_refuses_readings_that_do_not_fall(readings):
    with pytest.raises(ModelError):
        gain_read_db(*readings)


@pytest.mark.parametrize("asat", [0.08, -0.15], ids=["compressive", "expansive"])
def test_detector_fit_recovers_the_law(asat):
    law = Detector(k=23.0, asat=asat)
    amplitudes = np.array([0.0099, 0.0176, 0.0313, 0.0556])
    fitted = fit_detector(amplitudes, law.reading(amplitudes))
    assert fitted.k == pytest.approx(23.0, rel=1e-9)
    assert fitted.asat == pytest.approx(asat, rel=1e-9)


def test_detector_law_compresses():
    law = Detector(k=20.0, asat=0.05)
    assert law.reading(0.05) == pytest.approx(-20.0 * 0.05**2 / 2, rel=1e-12)
    assert Detector(k=20.0, asat=math.inf).reading(0.05) == pytest.approx(-0.05, rel=1e-12)


def test_detector_fit_refuses_a_rising_reading():
    with pytest.raises(ModelError):
        fit_detector([0.01, 0.02, 0.03], [-0.002, 0.001, -0.02])
    with pytest.raises(ModelError):
        fit_detector([0.01, 0.02], [-0.002, -0.008])


# ---- Detector record -----------------------------------------------------------

def detector_readings(laws):
    readings = {}
    for tap, law in laws.items():
        amplitudes = [dbm_to_amplitude(level) * abs(0.9 if tap == "input" else 5.0)
                      * model.TAP_RATIO[tap] for level in model.DETECTOR_LEVELS_DBM]
        readings[tap] = [(level, amplitude, float(law.reading(amplitude)), 1.0)
                         for level, amplitude in zip(model.DETECTOR_LEVELS_DBM, amplitudes)]
    return readings


def detector_set(laws):
    return Parameters(corner="tt", core=CORE, buffer=BUFFER, taps={}, blockers={}, nf_db=0,
                      nf_core_db=0, nf_band_db=0, detectors=laws)


def test_detector_record_rows():
    laws = {"input": Detector(20.0, -0.5), "output": Detector(25.0, 0.2)}
    rows = model.detector_rows(detector_set(laws), detector_readings(laws))
    table = {(row["source"], row["tap"], row["power_dbm"]): float(row["reading_mv"])
             for row in rows}

    # -35 dBm is 5.6234 mV, so k*a^2 is 0.6325 mV, bent by 1 + (a/asat)^2
    assert table[("model", "input", "-35.000")] == pytest.approx(-0.63244 / (1 - 1.265e-4),
                                                                 abs=1e-4)
    amplitude = dbm_to_amplitude(-20.0) * model.TAP_RATIO["output"]
    assert table[("model", "output", "-20.000")] == pytest.approx(
        -25e3 * amplitude**2 / (1 + (amplitude / 0.2) ** 2), rel=1e-4)

    # Block levels are read at the tap node, so PAD sits 0.92 dB below the source
    assert ("transistor", "input", f"{-30 + 20 * math.log10(0.9):.3f}") in table
    assert ("transistor", "output", f"{-30 + 20 * math.log10(5.0):.3f}") in table
    transistor = [key for key in table if key[0] == "transistor"]
    assert len(transistor) == 2 * len(model.DETECTOR_LEVELS_DBM)
    for key in transistor:
        assert table[key] == pytest.approx(table[("model",) + key[1:]], abs=1e-4)


def test_detector_record_grid():
    laws = {"input": Detector(20.0, -0.5), "output": Detector(25.0, 0.2)}
    rows = model.detector_rows(detector_set(laws), detector_readings(laws))
    grid = [float(row["power_dbm"]) for row in rows
            if row["source"] == "model" and row["tap"] == "input"]
    assert grid[0] == -35.0 and -15.0 in grid and grid == sorted(grid)
    assert len(grid) == 41 + len(model.DETECTOR_LEVELS_DBM)

    # The output tap's top block level is -1.02 dBm at RFOUT, so its grid runs on to -1.0
    output = [float(row["power_dbm"]) for row in rows
              if row["source"] == "model" and row["tap"] == "output"]
    assert max(output) == -1.0
    assert round(-15.0 + 20 * math.log10(5.0), 3) in output


@pytest.mark.parametrize("wrong", ["doubled_k", "flipped_asat", "missing_tap"])
def test_detector_record_refuses_another_law(wrong):
    laws = {"input": Detector(20.0, -0.5), "output": Detector(25.0, 0.2)}
    readings = detector_readings(laws)
    if wrong == "doubled_k":
        laws = dict(laws, input=Detector(40.0, -0.5))
    elif wrong == "flipped_asat":
        laws = dict(laws, output=Detector(25.0, -0.2))
    else:
        del readings["output"]
    with pytest.raises(ModelError):
        model.detector_rows(detector_set(laws), readings)


def test_detector_record_needs_its_block_run(tmp_path):
    laws = {"input": Detector(20.0, -0.5), "output": Detector(25.0, 0.2)}
    run = setup(tmp_path)
    run.folder.mkdir()
    (run.folder / "detector_input.dat").write_text("0 0 0 0 0 0 0 0\n")
    with pytest.raises(model.SimulationError):
        model.record_detector(run, detector_set(laws), [], tmp_path / "detector.csv")


# ---- Parameter set -------------------------------------------------------------

def parameters():
    return Parameters(corner="tt", core=CORE, buffer=Stage(0.66 - 0.03j, -2 + 0.3j, 5 - 1j),
                      taps={"input": 0.96 - 0.36j, "output": 3.1 + 3.9j},
                      blockers={2.2e9: (3 + 1j, 0.6), 2.44e9: (CORE.a1, 0.66 - 0.03j),
                                2.7e9: (2 - 2j, 0.65 + 0.01j)},
                      nf_db=2.66, nf_core_db=2.47, nf_band_db=2.71,
                      detectors={"input": Detector(23.0, -0.2), "output": Detector(24.5, 0.3)})


def test_parameter_set_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(parameters().to_json())
    assert read_parameters(path) == parameters()


@pytest.mark.parametrize("damage", ["missing_stage", "missing_tap", "garbled_number",
                                    "short_pair", "zero_gain", "other_frequency", "no_centre"])
def test_parameter_set_damaged(tmp_path, damage):
    data = json.loads(parameters().to_json())
    if damage == "missing_stage":
        del data["buffer"]
    elif damage == "missing_tap":
        del data["detector"]["output"]
    elif damage == "garbled_number":
        data["detector"]["input"]["k"] = "23,0"
    elif damage == "short_pair":
        data["core"]["a3"] = [-200.0]
    elif damage == "zero_gain":
        data["core"]["a1"] = [0.0, 0.0]
    elif damage == "other_frequency":
        data["frequency_hz"] = 2.45e9
    elif damage == "no_centre":
        data["blockers"] = data["blockers"][:1]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        read_parameters(path)


def test_parameter_set_truncated_or_absent(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(parameters().to_json()[:200])
    with pytest.raises(ModelError):
        read_parameters(path)
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "none.json")


# ---- Decks and runs ------------------------------------------------------------

def setup(tmp_path):
    return model.Setup(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                       folder=tmp_path / "run", corner="tt")


def test_two_tone_deck_is_the_iip3_bench(tmp_path):
    deck = model.two_tone_deck(setup(tmp_path), pin_dbm=-25.0, record="twotone.dat")
    assert deck.splitlines()[0].startswith("Two-tone IIP3")
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert "lna_rf.spice" not in deck and "$ROOT" not in deck
    assert ".param pin  = -25\n" in deck
    assert "wrdata twotone.dat" in deck


def test_failed_run_is_refused(tmp_path):
    deck = "Broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\nwrdata out.dat v(nowhere)\n.endc\n.end\n"
    with pytest.raises(model.SimulationError):
        model.run_deck(setup(tmp_path), "broken", deck)
