# ==============================================================================
# test_iip3.py   Two-tone IIP3 on known cubics and a linear deck
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import iip3
from lna.iip3 import FloorLimited, MeasurementError, measure, measure_file
from lna.waveform import read_record
from twotone import (BEAT, F_HIGH, F_LOW, STEP, amplitude, cubic_for, cubic_output, dbm,
                     im3_peak, iip3_by_hand, scale_upper, time_axis, write_record)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
PIN    = -45.0

ORDERS = {"ascending": (F_LOW, F_HIGH), "descending": (F_HIGH, F_LOW)}


def cubic_record(tmp_path, a1, a3, pin_dbm=PIN, name="cubic.dat", span=BEAT, **extra):
    time = time_axis(span=span)
    values = cubic_output(time, pin_dbm, a1, a3, **extra)
    return write_record(tmp_path / name, time, values, pin_dbm=pin_dbm)


# ---- Known cubic ---------------------------------------------------------------

@pytest.mark.parametrize("sign", [-1.0, 1.0], ids=["compressive", "expansive"])
@pytest.mark.parametrize("order", ORDERS)
def test_known_cubic(tmp_path, sign, order):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0, sign=sign)
    expected = iip3_by_hand(a1, a3)
    assert expected == pytest.approx(-5.0, abs=1e-9)

    result = measure_file(cubic_record(tmp_path, a1, a3), tones=ORDERS[order])
    assert result.iip3_dbm == pytest.approx(expected, abs=0.05)
    assert result.iip3_low_dbm == pytest.approx(expected, abs=0.05)
    assert result.iip3_high_dbm == pytest.approx(expected, abs=0.05)
    assert result.fund_low_dbm == pytest.approx(PIN + 15.0, abs=0.05)
    assert result.im3_low_dbm == pytest.approx(dbm(im3_peak(PIN, a3)), abs=0.01)


def test_cubic_at_other_gain_and_power(tmp_path):
    a1, a3 = cubic_for(gain_db=3.0, iip3_dbm=4.0)
    result = measure_file(cubic_record(tmp_path, a1, a3, pin_dbm=-30.0))
    assert result.iip3_dbm == pytest.approx(iip3_by_hand(a1, a3), abs=0.05)


def test_tone_order_gives_same_answer(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    path = cubic_record(tmp_path, a1, a3, extra_high=0.3 * abs(im3_peak(PIN, a3)))
    ascending = measure_file(path, tones=(F_LOW, F_HIGH))
    descending = measure_file(path, tones=(F_HIGH, F_LOW))
    assert ascending == descending


@pytest.mark.parametrize("order", ORDERS)
def test_each_im3_against_its_own_tone(tmp_path, order):
    # Halving the upper tone and its IM3 leaves both sides at the hand value, while
    # pairing an IM3 product with the far tone would move each side by 3 dB
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    time = time_axis()
    values = scale_upper(cubic_output(time, PIN, a1, a3), 0.5)
    path = write_record(tmp_path / "tilt.dat", time, values, pin_dbm=PIN)

    result = measure_file(path, tones=ORDERS[order])
    assert result.fund_high_dbm == pytest.approx(result.fund_low_dbm - 6.02, abs=0.02)
    assert result.iip3_low_dbm == pytest.approx(-5.0, abs=0.05)
    assert result.iip3_high_dbm == pytest.approx(-5.0, abs=0.05)


# ---- Worse side ----------------------------------------------------------------

@pytest.mark.parametrize("worse", ["low", "high"])
@pytest.mark.parametrize("order", ORDERS)
def test_worse_side_reported(tmp_path, worse, order):
    # An added tone in phase doubles one IM3 product, taking 3 dB off that side's IIP3
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    boost = {f"extra_{worse}": im3_peak(PIN, a3)}
    result = measure_file(cubic_record(tmp_path, a1, a3, **boost), tones=ORDERS[order])

    expected = iip3_by_hand(a1, a3)
    better = "high" if worse == "low" else "low"
    assert result.side == worse
    assert result.iip3_dbm == pytest.approx(expected - 10 * math.log10(2.0), abs=0.05)
    assert getattr(result, f"iip3_{better}_dbm") == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("nulled", ["low", "high"])
def test_null_on_other_side_accepted(tmp_path, nulled):
    # A cancelled IM3 product lies on the floor, yet only the reported side is judged
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    cancel = {f"extra_{nulled}": -im3_peak(PIN, a3)}
    path = cubic_record(tmp_path, a1, a3, noise=1e-7, **cancel)
    result = measure_file(path)

    reported = "high" if nulled == "low" else "low"
    assert result.side == reported
    assert getattr(result, f"im3_{nulled}_dbm") - result.floor_dbm < 20.0
    assert result.iip3_dbm == pytest.approx(iip3_by_hand(a1, a3), abs=0.05)


# ---- Floor ---------------------------------------------------------------------

def noise_for_floor(floor_dbm, samples):
    # Median of a chi-square bin power with two degrees of freedom is ln 2 of its mean
    mean_watts = 10.0 ** (floor_dbm / 10.0) * 1e-3 / math.log(2.0)
    return math.sqrt(mean_watts * 2.0 * 50.0 * samples / 4.0)


def test_floor_matches_added_noise(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    samples = int(round(BEAT / STEP))
    path = cubic_record(tmp_path, a1, a3, noise=noise_for_floor(-150.0, samples))
    assert measure_file(path).floor_dbm == pytest.approx(-150.0, abs=1.0)


def test_im3_near_floor_refused(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    im3 = dbm(im3_peak(PIN, a3))
    samples = int(round(BEAT / STEP))
    path = cubic_record(tmp_path, a1, a3, noise=noise_for_floor(im3 - 12.0, samples))
    with pytest.raises(FloorLimited) as refusal:
        measure_file(path)
    assert refusal.value.result.floor_dbm == pytest.approx(im3 - 12.0, abs=1.0)


def test_im3_clear_of_floor_accepted(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    im3 = dbm(im3_peak(PIN, a3))
    samples = int(round(BEAT / STEP))
    path = cubic_record(tmp_path, a1, a3, noise=noise_for_floor(im3 - 30.0, samples))

    # Noise 30 dB under the IM3 products moves them by up to 0.3 dB
    assert measure_file(path).iip3_dbm == pytest.approx(-5.0, abs=0.3)


# ---- Window --------------------------------------------------------------------

def test_short_record_refused(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    with pytest.raises(MeasurementError, match="short record"):
        measure_file(cubic_record(tmp_path, a1, a3, span=0.87 * BEAT))


@pytest.mark.parametrize("span", [1.5 * BEAT, BEAT + STEP, 2 * BEAT - STEP])
def test_window_not_whole_beats_refused(tmp_path, span):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_file(cubic_record(tmp_path, a1, a3, span=span))


def test_two_beat_window_accepted(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    result = measure_file(cubic_record(tmp_path, a1, a3, span=2 * BEAT))
    assert result.iip3_dbm == pytest.approx(-5.0, abs=0.05)


def test_tones_off_bin_refused(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    with pytest.raises(MeasurementError, match="between FFT bins"):
        measure_file(cubic_record(tmp_path, a1, a3), tones=(2.4405e9, 2.4505e9))


def test_record_without_power_refused(tmp_path):
    time = time_axis()
    path = write_record(tmp_path / "nopin.dat", time, np.zeros(time.size), pin_dbm=None)
    with pytest.raises(MeasurementError, match="pin_dbm"):
        measure_file(path)


# ---- Command line --------------------------------------------------------------

def figures(text):
    return [line for line in text.splitlines() if " = " in line]


def test_post_prints_one_figure(tmp_path, monkeypatch, capsys):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    cubic_record(tmp_path, a1, a3, name="iip3.dat", extra_low=0.5 * im3_peak(PIN, a3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iip3.main(["--post"]) == 0

    lines = figures(capsys.readouterr().out)
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "iip3_dbm"
    assert float(value) == pytest.approx(-5.0 - 10 * math.log10(1.5), abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "floor"])
def test_post_refusal_prints_no_figure(tmp_path, monkeypatch, capsys, damage):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    path = tmp_path / "iip3.dat"
    if damage == "floor":
        cubic_record(tmp_path, a1, 0.0, name="iip3.dat")
    elif damage != "missing":
        text = cubic_record(tmp_path, a1, a3, name="iip3.dat").read_text()
        if damage == "truncated":
            text = text[: int(0.87 * len(text))]
        else:
            text = text.replace("e-08 ", "e-O8 ", 1)
        path.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert iip3.main(["--post"]) != 0
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "iip3 refused" in captured.err


def test_module_runs_on_a_file(tmp_path):
    a1, a3 = cubic_for(gain_db=15.0, iip3_dbm=-5.0)
    path = cubic_record(tmp_path, a1, a3)
    completed = subprocess.run([sys.executable, "-m", "lna.iip3", str(path)], cwd=ROOT,
                               capture_output=True, text=True,
                               env=dict(os.environ, HOME=str(tmp_path)))
    assert completed.returncode == 0, completed.stderr
    lines = figures(completed.stdout)
    assert len(lines) == 1
    assert lines[0].startswith("iip3_dbm = ")


def test_module_fails_on_missing_file(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "lna.iip3", str(tmp_path / "none.dat")],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "no such record" in completed.stderr
    assert figures(completed.stdout) == []


# ---- Linear deck in ngspice ----------------------------------------------------

def load_power(frequency, pin_dbm):
    # Port, series C1 and L1, then Cp across the 50 ohm load, as in the deck
    omega = 2 * math.pi * frequency
    load = 1.0 / (1.0 / 50.0 + 1j * omega * 0.5e-12)
    gain = load / (50.0 + 1.0 / (1j * omega * 1e-12) + 1j * omega * 5e-9 + load)
    return dbm(2.0 * amplitude(pin_dbm) * abs(gain))


def test_linear_deck_is_floor_limited(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, the linear two-tone deck cannot run")

    deck = shutil.copy(CASES / "rlc_two_tone.sp", tmp_path)
    completed = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                               text=True, timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]

    record = read_record(tmp_path / "iip3.dat")
    with pytest.raises(FloorLimited) as refusal:
        measure(record)
    result = refusal.value.result
    print(f"\nnumerical floor of the linear deck: {result.floor_dbm:.1f} dBm, "
          f"IM3 {result.im3_low_dbm:.1f} and {result.im3_high_dbm:.1f} dBm, "
          f"tones {result.fund_low_dbm:.2f} and {result.fund_high_dbm:.2f} dBm")

    assert result.pin_dbm == -35.0
    assert result.fund_low_dbm == pytest.approx(load_power(F_LOW, -35.0), abs=0.02)
    assert result.fund_high_dbm == pytest.approx(load_power(F_HIGH, -35.0), abs=0.02)
    assert result.floor_dbm < result.fund_low_dbm - 100.0
