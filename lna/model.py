# ==============================================================================
# model.py   Behavioural model of the LNA fitted from block runs
# ==============================================================================

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna.iip3 import (LOAD_OHM, TONES_HZ, MeasurementError, bin_of, measure, spectral_floor,
                      tone_spectrum)
from lna.waveform import RecordError, read_record

ROOT          = Path(__file__).resolve().parents[1]
FC_HZ         = 2.44e9
Z0            = 50.0

# Describing-function weights of x^3 and x^5 on the fundamental phasor
CUBIC         = 3.0 / 4.0
QUINTIC       = 5.0 / 8.0

# Detector taps of lna_det.spice: N = 11 cells at each tap, Cs = 3 at RFOUT
TAP_CELLS     = 11
TAP_SERIES    = 3
TAP_RATIO     = {"input": 1.0, "output": TAP_SERIES / TAP_CELLS}
KTAP_DB       = 20.0 * math.log10(TAP_CELLS / TAP_SERIES)

PARAMETERS    = "model.json"


class ModelError(ValueError):
    """A model that cannot be fitted, read or trusted."""


class SimulationError(ModelError):
    """A block run that failed or left no usable record."""


# ---- Power and amplitude -------------------------------------------------------
# The input amplitude x is the incident wave from a 50 ohm source (half the EMF),
# so |c1| is S21 and |x|^2/(2*Z0) is the available power.

def dbm_to_amplitude(dbm):
    return math.sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (dbm / 10.0))


def amplitude_to_dbm(amplitude):
    return 10.0 * math.log10(amplitude**2 / (2.0 * Z0) / 1e-3)


# ---- Stage ---------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """y = x*(a1 + (3/4)*a3*|x|^2 + (5/8)*a5*|x|^4) for the fundamental phasor x."""
    a1: complex
    a3: complex
    a5: complex = 0j

    def gain(self, amplitude):
        power = np.abs(amplitude) ** 2
        return self.a1 + CUBIC * self.a3 * power + QUINTIC * self.a5 * power**2

    def respond(self, phasor):
        return phasor * self.gain(np.abs(phasor))

    def desensitised(self, blocker):
        """Small-signal gain of a weak tone beside a blocker of the given amplitude."""
        power = blocker**2
        return self.a1 + 1.5 * self.a3 * power + 1.875 * self.a5 * power**2


def cascade(first, second):
    """Stage equal to second(first(x)), exact to fifth order in x."""
    a1, a3, a5 = first.a1, first.a3, first.a5
    b1, b3, b5 = second.a1, second.a3, second.a5
    power = abs(a1) ** 2
    c1 = a1 * b1
    c3 = a3 * b1 + b3 * a1 * power
    c5 = (a5 * b1 + b5 * a1 * power**2
          + (CUBIC**2 / QUINTIC) * b3 * (a3 * power + 2.0 * a1 * (a1.conjugate() * a3).real))
    return Stage(c1, c3, c5)


def intercept_amplitude(stage):
    """Input amplitude of the third-order intercept, sqrt((4/3)*|c1/c3|)."""
    if stage.a3 == 0:
        raise ModelError("no cubic term, so no third-order intercept")
    return math.sqrt(abs(stage.a1 / stage.a3) / CUBIC)


def iip3_dbm(stage):
    return amplitude_to_dbm(intercept_amplitude(stage))


def im3_phase_deg(stage):
    """Phase of the cubic term against the linear gain, 180 for pure compression."""
    return math.degrees(np.angle(stage.a3 / stage.a1))


# ---- Stage table ---------------------------------------------------------------
# Above -15 dBm the fifth-order fit runs away, so the records take each stage's
# describing function from a wider one-tone run as a table instead. Its complex
# gain is interpolated in log gain against log amplitude, and a table passes its
# own levels exactly, so the cascade of the two tables passes them too.

@dataclass(frozen=True)
class StageTable:
    """Describing function of a stage held as complex gains at rising input amplitudes."""
    amplitudes: tuple
    gains:      tuple

    def __post_init__(self):
        amplitudes = np.asarray(self.amplitudes, dtype=float)
        gains = np.asarray(self.gains, dtype=complex)
        if amplitudes.ndim != 1 or amplitudes.shape != gains.shape:
            raise ModelError("table amplitudes and gains differ in shape")
        if amplitudes.size < 3:
            raise ModelError(f"a stage table needs at least three levels, not {amplitudes.size}")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
            raise ModelError("non-finite level or gain in a stage table")
        if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
            raise ModelError("stage table amplitudes must be positive and rise strictly")
        if np.any(gains == 0):
            raise ModelError("zero gain in a stage table")

    def _curve(self):
        position = np.log(np.asarray(self.amplitudes, dtype=float))
        gains = np.asarray(self.gains, dtype=complex)
        value = np.log(np.abs(gains)) + 1j * np.unwrap(np.angle(gains))
        slope = np.gradient(value, position, edge_order=2)
        return position, value, slope

    def gain(self, amplitude):
        amplitude = np.abs(np.asarray(amplitude, dtype=float))
        top = self.amplitudes[-1]

        # The run's incident wave reads 0.03 percent below its nominal level, so a
        # nominal top level is taken as the table's top within 0.1 percent
        if np.any(amplitude > top * 1.001):
            raise ModelError(f"amplitude {float(np.max(amplitude)):.4g} V is above the table's "
                             f"top level of {top:.4g} V")
        position, value, slope = self._curve()

        # Below the lowest level the stage is taken as linear
        where = np.log(np.clip(amplitude, self.amplitudes[0], top))
        index = np.clip(np.searchsorted(position, where, side="right") - 1, 0, position.size - 2)
        width = position[index + 1] - position[index]
        t = (where - position[index]) / width
        h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
        h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
        curve = (h00 * value[index] + h10 * width * slope[index]
                 + h01 * value[index + 1] + h11 * width * slope[index + 1])
        return np.exp(curve)

    def respond(self, phasor):
        return phasor * self.gain(np.abs(phasor))


def table_stages(rows):
    """Core (incident wave to DRN) and buffer (DRN to RFOUT) tables from one-tone levels."""
    wave = np.array([row[1] for row in rows])
    drain = np.array([row[3] for row in rows])
    output = np.array([row[4] for row in rows])
    if np.any(np.diff(np.abs(drain)) <= 0):
        raise ModelError("DRN amplitude does not rise with the tone, so the buffer has no table")
    table = lambda levels, gains: StageTable(tuple(float(value) for value in levels),
                                             tuple(complex(value) for value in gains))
    return table(np.abs(wave), drain / wave), table(np.abs(drain), output / drain)


# ---- Fit -----------------------------------------------------------------------

def fit_stage(amplitudes, gains, order=5):
    """Least-squares a1, a3 (and a5) from describing-function gains at several levels."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if order not in (3, 5):
        raise ModelError(f"fit order {order}, expected 3 or 5")
    if amplitudes.shape != gains.shape or amplitudes.ndim != 1:
        raise ModelError("amplitudes and gains differ in shape")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise ModelError("non-finite level or gain in the fit")
    if np.any(amplitudes <= 0):
        raise ModelError("fit levels must be positive amplitudes")

    terms = 2 if order == 3 else 3
    if np.unique(amplitudes).size < terms + 1:
        raise ModelError(f"{np.unique(amplitudes).size} distinct levels for {terms} terms, "
                         "need one more to judge the fit")

    power = amplitudes**2
    columns = [np.ones_like(power), CUBIC * power]
    if order == 5:
        columns.append(QUINTIC * power**2)
    matrix = np.array(columns, dtype=complex).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, gains, rcond=None)
    if rank < terms:
        raise ModelError("fit levels do not separate the terms")
    if solution[0] == 0:
        raise ModelError("fitted linear gain is zero")

    return Stage(*(complex(value) for value in solution))


def fit_residual(stage, amplitudes, gains):
    """Largest misfit of the gains, as a share of the linear gain."""
    misfit = np.abs(stage.gain(np.asarray(amplitudes)) - np.asarray(gains))
    return float(np.max(misfit) / abs(stage.a1))


# ---- Two tones -----------------------------------------------------------------

def two_tone(stages, amplitude, points=256):
    """Output amplitudes of the tones and their odd products for two equal input tones.

    The complex envelope over one beat period passes through each stage's
    describing function in turn. Keys are the product orders 1, 3, 5 and 7; each
    value is (lower, upper) side amplitude.
    """
    phase = 2.0 * np.pi * np.arange(points) / points
    envelope = amplitude * (np.exp(-0.5j * phase) + np.exp(0.5j * phase))
    for stage in stages:
        envelope = stage.respond(envelope)

    # The envelope holds only odd half-integer multiples of the beat, so it is
    # shifted by half a beat before the FFT
    spectrum = np.fft.fft(envelope * np.exp(0.5j * phase)) / points
    products = {}
    for order in (1, 3, 5, 7):
        lower = -((order - 1) // 2)
        upper = (order + 1) // 2
        products[order] = (float(abs(spectrum[lower % points])),
                           float(abs(spectrum[upper % points])))
    return products


# ---- Detector law --------------------------------------------------------------
# dV = -k*a^2/(1 + a^2/asat^2), a being the tap node's amplitude times the tap
# ratio. The fit carries s = 1/asat^2, which is negative for a detector that
# expands rather than compresses, and asat then carries the sign of s: a negative
# asat stands for dV = -k*a^2/(1 - a^2/asat^2). The detector expands slightly at
# every locked corner.

@dataclass(frozen=True)
class Detector:
    k:    float
    asat: float

    @property
    def bend(self):
        return math.copysign(1.0 / self.asat**2, self.asat) if math.isfinite(self.asat) else 0.0

    def reading(self, amplitude):
        power = np.asarray(amplitude, dtype=float) ** 2
        return -self.k * power / (1.0 + power * self.bend)


def detector_from_bend(k, bend):
    """Detector with s = 1/asat^2 given, asat carrying the sign of s."""
    if bend == 0:
        return Detector(k=float(k), asat=math.inf)
    return Detector(k=float(k), asat=math.copysign(1.0 / math.sqrt(abs(bend)), bend))


def tap_amplitude(node_amplitude, tap):
    if tap not in TAP_RATIO:
        raise ModelError(f"no tap {tap!r}, expected one of {', '.join(TAP_RATIO)}")
    return node_amplitude * TAP_RATIO[tap]


def fit_detector(amplitudes, readings):
    """k and asat from tone-on minus tone-off readings against tap amplitudes.

    -dV*(1 + s*a^2) = k*a^2 is linear in k and s, and each row is weighted by
    1/|dV| so that every level counts by its relative error.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if amplitudes.shape != readings.shape or amplitudes.ndim != 1:
        raise ModelError("detector amplitudes and readings differ in shape")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(readings))):
        raise ModelError("non-finite detector level or reading")
    if np.unique(amplitudes).size < 3:
        raise ModelError("the detector law needs at least three tone levels")
    if np.any(amplitudes <= 0) or np.any(readings >= 0):
        raise ModelError("every tone must pull VDET down from its tone-off level")

    power = amplitudes**2
    weight = 1.0 / np.abs(readings)
    matrix = np.array([power, power * readings]).T * weight[:, None]
    (k, bend), *_ = np.linalg.lstsq(matrix, -readings * weight, rcond=None)
    if not k > 0:
        raise ModelError(f"fitted detector gain k of {k:.4g} is not positive")
    if np.any(1.0 + bend * power <= 0):
        raise ModelError("fitted detector law has a pole inside the fitted levels")
    return detector_from_bend(k, bend)


def gain_read_db(input_reading, output_reading):
    """Gain read from the two tap readings, 10*log10(dVout/dVin) + Ktap."""
    if not (input_reading < 0 and output_reading < 0):
        raise ModelError(f"tap readings of {input_reading:.4g} V (input) and "
                         f"{output_reading:.4g} V (output) must both be negative")
    return 10.0 * math.log10(output_reading / input_reading) + KTAP_DB


# ---- Parameter set -------------------------------------------------------------

def pack(value):
    return [float(value.real), float(value.imag)]


def unpack(value, name):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and not isinstance(part, bool)
                       for part in value)):
        raise ModelError(f"{name} must be a [real, imaginary] pair, not {value!r}")
    number = complex(value[0], value[1])
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ModelError(f"{name} is not finite")
    return number


def real_number(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ModelError(f"{name} must be a number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Parameters:
    corner:      str
    core:        Stage
    buffer:      Stage
    taps:        dict             # tap: its node over the incident wave in test mode
    blockers:    dict             # Hz: (core, buffer) small-signal gains
    nf_db:       float
    nf_core_db:  float
    nf_band_db:  float
    detectors:   dict             # tap: Detector

    @property
    def macro(self):
        return cascade(self.core, self.buffer)

    def to_json(self):
        stage = lambda item: {"a1": pack(item.a1), "a3": pack(item.a3), "a5": pack(item.a5)}
        return json.dumps({
            "corner": self.corner,
            "frequency_hz": FC_HZ,
            "core": stage(self.core),
            "buffer": stage(self.buffer),
            "taps": {tap: pack(value) for tap, value in self.taps.items()},
            "blockers": [{"frequency_hz": frequency, "core": pack(core), "buffer": pack(buffer)}
                         for frequency, (core, buffer) in sorted(self.blockers.items())],
            "noise": {"nf_db": self.nf_db, "nf_core_db": self.nf_core_db,
                      "nf_band_db": self.nf_band_db},
            "detector": {tap: {"k": item.k, "asat": item.asat}
                         for tap, item in self.detectors.items()},
        }, indent=2, allow_nan=True) + "\n"


def read_parameters(path):
    """Parameter set written by the model bench, every entry checked."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter set")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: garbled parameter set ({error})") from None
    try:
        return parameters_from(data)
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: parameter set lacks or garbles {error}") from None
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def parameters_from(data):
    if not isinstance(data, dict):
        raise ModelError("parameter set is not a table")
    if real_number(data["frequency_hz"], "frequency_hz") != FC_HZ:
        raise ModelError(f"parameter set is for {data['frequency_hz']} Hz, not {FC_HZ} Hz")

    def stage(name):
        entry = data[name]
        return Stage(*(unpack(entry[key], f"{name}.{key}") for key in ("a1", "a3", "a5")))

    blockers = {}
    for index, entry in enumerate(data["blockers"]):
        frequency = real_number(entry["frequency_hz"], f"blockers[{index}].frequency_hz")
        blockers[frequency] = (unpack(entry["core"], f"blockers[{index}].core"),
                               unpack(entry["buffer"], f"blockers[{index}].buffer"))
    if FC_HZ not in blockers:
        raise ModelError("blockers hold no small-signal gains at the band centre")

    noise = {key: real_number(data["noise"][key], f"noise.{key}")
             for key in ("nf_db", "nf_core_db", "nf_band_db")}

    detectors = {}
    for tap in TAP_RATIO:
        entry = data["detector"][tap]
        k = real_number(entry["k"], f"detector.{tap}.k")
        asat = real_number(entry["asat"], f"detector.{tap}.asat")
        if not (math.isfinite(k) and k > 0) or math.isnan(asat) or asat == 0:
            raise ModelError(f"detector.{tap} has k {k} and asat {asat}")
        detectors[tap] = Detector(k=k, asat=asat)

    core, buffer = stage("core"), stage("buffer")
    for name, item in (("core", core), ("buffer", buffer)):
        if item.a1 == 0:
            raise ModelError(f"{name}.a1 is zero")
    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"corner must be a name, not {corner!r}")
    taps = {tap: unpack(data["taps"][tap], f"taps.{tap}") for tap in TAP_RATIO}
    return Parameters(corner=corner, core=core, buffer=buffer, taps=taps,
                      blockers=blockers, detectors=detectors, **noise)


# ---- Phasors -------------------------------------------------------------------

def phasors(time_s, values, frequencies, start, stop):
    """Least-squares phasors of the given tones over [start, stop), DC fitted too.

    A phasor P stands for Re(P*exp(j*2*pi*f*t)), so a sine of amplitude A
    started at t = 0 reads -j*A.
    """
    inside = (time_s >= start) & (time_s < stop)
    if np.count_nonzero(inside) < 2 * len(frequencies) + 8:
        raise SimulationError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns holds "
                              f"{np.count_nonzero(inside)} samples, too few")
    moment = time_s[inside]
    columns = [np.ones_like(moment)]
    for frequency in frequencies:
        angle = 2.0 * np.pi * frequency * moment
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.array(columns).T, values[inside], rcond=None)[0]
    return [complex(solution[1 + 2 * index], -solution[2 + 2 * index])
            for index in range(len(frequencies))]


# ---- Decks ---------------------------------------------------------------------

SUPPLY = """\
* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u
VTHL   VTH_LO  0       0.5
VTHH   VTH_HI  0       0.6
"""

NORMAL_MODE = """\
* ---- Test controls held low (normal mode) -----------------------------------
VLOW   LOW     0       0
RSI    LOW     SEL_IN  1k
RSO    LOW     SEL_OUT 1k
RDE    LOW     DET_EN  1k

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p
"""

MACRO = ("XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN "
         "IBIAS VDD 0 lna\n")


@dataclass(frozen=True)
class Setup:
    """Where the block runs take their models, netlist and folder from."""
    header:  Path
    netlist: Path
    folder:  Path
    corner:  str
    root:    Path = ROOT
    init:    Path = None            # folder of the .spiceinit, else signoff's or our own

    def preamble(self, title):
        return (f"{title}\n"
                f".include \"{self.header}\"\n"
                f".include \"{self.netlist}\"\n"
                f".include \"{self.root}/spice/coils.spice\"\n"
                f".include \"{self.root}/spice/lna.spice\"\n\n")


def envelope_source(levels_dbm, segment, first, ramp=1e-9):
    """PWL EMF amplitude that steps through the levels (None for off), one segment each."""
    points = [(0.0, 0.0), (first, 0.0)]
    for index, level in enumerate(levels_dbm):
        start = first + index * segment
        emf = 0.0 if level is None else 2.0 * dbm_to_amplitude(level)
        if index:
            points.append((start, points[-1][1]))
        points.append((start + ramp, emf))
    text = " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points)
    return f"VENV   ENV     0       pwl({text})\n"


def closing(vectors, name, extra=""):
    """Control lines that write a closed wrdata record of the vectors."""
    return (f"linearize {vectors}\n"
            "let n = length(time)\n"
            "let t1 = time[n-1]\n"
            f"wrdata {name} {vectors}\n"
            f"echo \"# end tstop=$&t1 rows=$&n{extra}\" >> {name}\n")


def driven_deck(setup, title, heading, sources, vectors, record, stop):
    """Normal-mode macro between a 50 ohm source and load, driven by the given sources
    into node SRCP, in one transient of TONE_STEPS steps a carrier period."""
    step = 1.0 / FC_HZ / TONE_STEPS
    return (setup.preamble(title)
            + SUPPLY + "\n" + NORMAL_MODE + "\n"
            + f"* ---- {heading} " + "-" * max(0, 80 - len(f"* ---- {heading} ")) + "\n"
            + sources
            + "RSRC   SRCP    RFIN    50\n"
            + "RLOAD  RFOUT   0       50\n\n"
            + MACRO + "\n"
            + ".options reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17\n"
            + f".save {vectors}\n\n"
            + ".control\n"
            + f"tran {step:.10e} {stop:.10e} 0 {step:.10e}\n"
            + closing(vectors, record)
            + ".endc\n\n.end\n")


# ---- One tone ------------------------------------------------------------------
# The cubic term comes from the describing function at a few levels in one
# stepped transient. -40 dBm pins the linear gain, and -15 dBm, near the input
# P1dB, lets the fifth-order term take what would otherwise bias the cubic.

TONE_LEVELS_DBM  = (-40.0, -30.0, -25.0, -20.0, -15.0)
TONE_SEGMENT     = 32           # periods at each level
TONE_WINDOW      = 20           # periods read at the end of each segment
TONE_START       = 1e-9
TONE_STEPS       = 100          # time steps a period
TONE_RECORD      = "onetone.dat"


def tone_deck(setup, levels_dbm=TONE_LEVELS_DBM, record=TONE_RECORD):
    period = 1.0 / FC_HZ
    segment = TONE_SEGMENT * period
    stop = TONE_START + len(levels_dbm) * segment
    vectors = "v(srcp) v(xdut.pad) v(xdut.drn) v(rfout)"
    sources = (envelope_source(levels_dbm, segment, TONE_START)
               + f"BRF    SRCP    0       v = v(ENV)*sin(2*3.141592653589793*{FC_HZ:.6e}*time)\n")
    return driven_deck(setup, "One-tone describing function of the LNA macro at 2.44 GHz",
                       "Stepped tone from a 50 ohm source", sources, vectors, record, stop)


def tone_levels(record, levels_dbm=TONE_LEVELS_DBM):
    """Incident wave, PAD, DRN and RFOUT phasors at the end of each segment."""
    if record.vectors.shape[0] != 4:
        raise SimulationError(f"{record.path}: {record.vectors.shape[0]} vectors, expected 4")
    period = 1.0 / FC_HZ
    rows = []
    for index, level in enumerate(levels_dbm):
        stop = TONE_START + (index + 1) * TONE_SEGMENT * period
        if stop > record.time[-1] + 0.5 * record.step:
            raise SimulationError(f"{record.path}: record ends before the {level:g} dBm level")
        start = stop - TONE_WINDOW * period
        source, pad, drain, output = (
            phasors(record.time, vector, [FC_HZ, 2 * FC_HZ, 3 * FC_HZ], start, stop)[0]
            for vector in record.vectors)
        rows.append((level, source / 2.0, pad, drain, output))
    return rows


def fit_stages(rows, order=5):
    """Core (incident wave to DRN) and buffer (DRN to RFOUT) describing functions."""
    wave = np.array([row[1] for row in rows])
    drain = np.array([row[3] for row in rows])
    output = np.array([row[4] for row in rows])
    core = fit_stage(np.abs(wave), drain / wave, order)
    buffer = fit_stage(np.abs(drain), output / drain, order)
    residuals = (fit_residual(core, np.abs(wave), drain / wave),
                 fit_residual(buffer, np.abs(drain), output / drain))
    return core, buffer, residuals


# ---- Small signal and noise ----------------------------------------------------
# The AC run gives the small-signal response at the blocker frequencies of the
# records. The noise runs follow benches/noise.sp: sparse solver, noiseless
# source and load, and the source's 290 K noise added in the NF.

BLOCKERS_HZ      = (2.2e9, 2.7e9)
AC_RECORD        = "smallsignal.dat"
KT0              = 1.380649e-23 * 290.0
NOISE_PATTERN    = re.compile(r"^model (nf_band|nf_centre|nf_core) (\S+)\s*$", re.MULTILINE)


def small_signal_deck(setup):
    vectors = "v(xdut.pad) v(xdut.drn) v(rfout)"
    return (setup.preamble("Small-signal response and noise of the LNA macro")
            + "* KLU gives wrong .noise results, so the sparse solver is used.\n"
            + ".options sparse\n\n"
            + SUPPLY + "\n" + NORMAL_MODE + "\n"
            + "* ---- Source and load ----------------------------------------------------------\n"
            + "VIN    SRCP    0       dc 0  ac 1\n"
            + "RSRC   SRCP    RFIN    50    noisy=0\n"
            + "RLOAD  RFOUT   0       50    noisy=0\n\n"
            + MACRO + "\n"
            + ".control\n"
            + "* ---- Response from 2.2 to 2.7 GHz in 20 MHz steps ---------------------------\n"
            + "ac lin 26 2.2g 2.7g\n"
            + f"wrdata {AC_RECORD} {vectors}\n\n"
            + "* ---- Noise at RFOUT over the band and at DRN at the centre -------------------\n"
            + "noise v(rfout) VIN lin 17 2.40g 2.48g\n"
            + "setplot noise1\n"
            + f"let nf = 10*log10(1 + inoise_spectrum^2/(4*{KT0:.6e}*50))\n"
            + "let nfw = vecmax(nf)\n"
            + "let nfc = nf[8]\n"
            + "echo \"model nf_band $&nfw\"\n"
            + "echo \"model nf_centre $&nfc\"\n"
            + "noise v(xdut.drn) VIN lin 3 2.43g 2.45g\n"
            + "setplot noise3\n"
            + f"let nfd = 10*log10(1 + inoise_spectrum[1]^2/(4*{KT0:.6e}*50))\n"
            + "echo \"model nf_core $&nfd\"\n"
            + ".endc\n\n.end\n")


def read_small_signal(path):
    """PAD, DRN and RFOUT over the incident wave at each AC frequency."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no AC record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled AC record ({error})") from None
    if table.shape[1] != 9 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: expected frequency, real and imaginary columns of "
                              "three vectors")
    frequency = table[:, 0]
    if not (np.array_equal(table[:, 3], frequency) and np.array_equal(table[:, 6], frequency)):
        raise SimulationError(f"{path}: frequency columns disagree between vectors")

    # VIN is the EMF, so the incident wave is half of it
    gains = {}
    for frequency_hz in (FC_HZ,) + BLOCKERS_HZ:
        row = np.flatnonzero(np.abs(frequency - frequency_hz) < 1.0)
        if row.size != 1:
            raise SimulationError(f"{path}: no row at {frequency_hz / 1e9:.2f} GHz")
        values = table[row[0]]
        pad, drain, output = (complex(values[1 + 3 * index], values[2 + 3 * index]) / 0.5
                              for index in range(3))
        gains[frequency_hz] = (pad, drain, output)
    return gains


def read_noise(log):
    found = dict(NOISE_PATTERN.findall(Path(log).read_text(errors="replace")))
    values = {}
    for name in ("nf_band", "nf_centre", "nf_core"):
        if name not in found:
            raise SimulationError(f"{log}: noise run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{log}: garbled {name} {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"{log}: {name} is not finite")
    return values


# ---- Detector block run --------------------------------------------------------
# Test mode with one tap made from the operating point on, so no tap change has
# to settle. The meter's 10 pF is left off because it only slows the reading.
# VDET still settles with 30 to 45 ns inside the detector, so each level's end
# value is extrapolated from an exponential fitted to its last 80 ns. At tt this
# reads k 0.3 percent below readings held for 400 ns.

DETECTOR_LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0)
DETECTOR_OFF        = 20e-9
DETECTOR_SEGMENT    = 150e-9
DETECTOR_SPAN       = 80e-9         # read at the end of each segment
DETECTOR_BLOCK      = 5             # periods averaged to one VDET sample
DETECTOR_RECORD     = "detector_{tap}.dat"


def detector_deck(setup, levels_dbm=DETECTOR_LEVELS_DBM):
    stop = DETECTOR_OFF + len(levels_dbm) * DETECTOR_SEGMENT
    vectors = "v(vdet) v(xdut.pad) v(rfout) v(srcp)"
    runs = []
    for tap, selection in (("input", 1), ("output", 0)):
        runs.append(f"alterparam selin = {selection}\n"
                    "reset\n"
                    f"tran 5p {stop:.6e} 0 10p\n"
                    + closing(vectors, DETECTOR_RECORD.format(tap=tap))
                    + "destroy all\n")
    return (setup.preamble("Detector law of the LNA macro at both taps")
            + SUPPLY + "\n"
            + "* ---- Test mode at one tap ------------------------------------------------------\n"
            + ".param selin = 1\n"
            + "VDE    DE      0       {vdd}\n"
            + "VSI    SI      0       {selin*vdd}\n"
            + "VSO    SO      0       {(1-selin)*vdd}\n"
            + "RDE    DE      DET_EN  1k\n"
            + "RSI    SI      SEL_IN  1k\n"
            + "RSO    SO      SEL_OUT 1k\n"
            + "RMET   VDET    0       10meg\n\n"
            + "* ---- Stepped tone from a 50 ohm source --------------------------------------\n"
            + envelope_source(levels_dbm, DETECTOR_SEGMENT, DETECTOR_OFF)
            + f"BRF    SRCP    0       v = v(ENV)*sin(2*3.141592653589793*{FC_HZ:.6e}*time)\n"
            + "RSRC   SRCP    RFIN    50\n"
            + "RLOAD  RFOUT   0       50\n\n"
            + MACRO + "\n"
            + "\n.control\n" + "\n".join(runs) + ".endc\n\n.end\n")


def settled(time_s, values, start, stop, block):
    """End value of a reading that settles exponentially, from block means."""
    count = int(round((stop - start) / block))
    centres, means = [], []
    for index in range(count):
        last = stop - index * block
        inside = (time_s >= last - block) & (time_s < last)
        if not np.any(inside):
            raise SimulationError("detector record has an empty averaging block")
        centres.append(last - 0.5 * block)
        means.append(values[inside].mean())
    centres, means = np.array(centres), np.array(means)

    best = None
    for tau in np.geomspace(3e-9, 300e-9, 200):
        matrix = np.array([np.ones_like(centres), np.exp((stop - centres) / tau)]).T
        solution = np.linalg.lstsq(matrix, means, rcond=None)[0]
        misfit = float(np.sum((matrix @ solution - means) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, solution[0])
    return float(best[1])


def detector_levels(record, tap, levels_dbm=DETECTOR_LEVELS_DBM):
    """Tap amplitude, settled tone-on minus tone-off reading and tap node over the
    incident wave at each level."""
    if record.vectors.shape[0] != 4:
        raise SimulationError(f"{record.path}: {record.vectors.shape[0]} vectors, expected 4")
    vdet, pad, output, source = record.vectors
    node = pad if tap == "input" else output
    block = DETECTOR_BLOCK / FC_HZ
    off = float(vdet[record.time < DETECTOR_OFF].mean())

    rows = []
    for index, level in enumerate(levels_dbm):
        stop = DETECTOR_OFF + (index + 1) * DETECTOR_SEGMENT
        if stop > record.time[-1] + 0.5 * record.step:
            raise SimulationError(f"{record.path}: record ends before the {level:g} dBm level")
        reading = settled(record.time, vdet, stop - DETECTOR_SPAN, stop, block) - off
        window = (stop - 20 * block, stop)
        tone = phasors(record.time, node, [FC_HZ, 2 * FC_HZ], *window)[0]
        wave = phasors(record.time, source, [FC_HZ], *window)[0] / 2.0
        rows.append((level, tap_amplitude(abs(tone), tap), reading, tone / wave))
    return rows


# ---- Transistor two-tone -------------------------------------------------------
# The same deck text as the iip3 bench, run again here, because benches share
# no results.

TWO_TONE_DBM = -35.0


def two_tone_deck(setup, pin_dbm=TWO_TONE_DBM, record="iip3.dat"):
    deck = setup.root / "benches" / "iip3.sp"
    lines = deck.read_text().splitlines()
    if not lines or not re.search(r"^\.param pin\s*=", deck.read_text(), re.MULTILINE):
        raise SimulationError(f"{deck}: no '.param pin' line to set the tone level")
    text = [lines[0], f".include \"{setup.header}\"", f".include \"{setup.netlist}\""]
    for line in lines[1:]:
        if re.match(r"^\.include\s+\S*spice/lna_rf\.spice\s*$", line):
            continue
        line = line.replace("$ROOT", str(setup.root))
        line = re.sub(r"^\.param pin\s*=.*$", f".param pin  = {pin_dbm:g}", line)
        text.append(line.replace("iip3.dat", record))
    return "\n".join(text) + "\n"


# ---- Runs ----------------------------------------------------------------------

SPICE_INIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
              "set ngbehavior=hsa\n")
RUN_FAULT  = re.compile(r"^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
                        r".*no simulations run.*)$", re.IGNORECASE | re.MULTILINE)


def run_deck(setup, name, text):
    """Write and run one deck in the setup's folder, refusing any failed run."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(text)

    # Outside signoff the folder gets signoff's own ngspice settings
    environment = dict(os.environ)
    if setup.init is not None:
        environment["SPICE_USERINIT_DIR"] = str(setup.init)
    elif not environment.get("SPICE_USERINIT_DIR"):
        (setup.folder / ".spiceinit").write_text(SPICE_INIT)
        environment["SPICE_USERINIT_DIR"] = str(setup.folder)

    started = time.monotonic()
    try:
        with log.open("w") as stream:
            completed = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder,
                                       stdout=stream, stderr=subprocess.STDOUT,
                                       env=environment)
    except OSError as error:
        raise SimulationError(f"ngspice could not start: {error}") from None
    seconds = time.monotonic() - started

    if completed.returncode:
        raise SimulationError(f"{deck.name}: ngspice exited with {completed.returncode}, "
                              f"see {log}")
    fault = RUN_FAULT.search(log.read_text(errors="replace"))
    if fault:
        raise SimulationError(f"{deck.name}: {fault.group(0).strip()} (see {log})")
    return log, seconds


def record_of(setup, name):
    try:
        return read_record(setup.folder / name)
    except RecordError as error:
        raise SimulationError(str(error)) from None


# ---- Model from block runs -----------------------------------------------------

def fit_model(setup, report=print):
    """Run the blocks at the setup's corner and fit every model parameter."""
    log, seconds = run_deck(setup, "smallsignal", small_signal_deck(setup))
    report(f"run smallsignal: {seconds:.1f} s")
    gains = read_small_signal(setup.folder / AC_RECORD)
    noise = read_noise(log)

    _, seconds = run_deck(setup, "onetone", tone_deck(setup))
    report(f"run onetone: {seconds:.1f} s")
    rows = tone_levels(record_of(setup, TONE_RECORD))
    core, buffer, residuals = fit_stages(rows)

    _, seconds = run_deck(setup, "detector", detector_deck(setup))
    report(f"run detector: {seconds:.1f} s")
    detectors, readings = {}, {}
    for tap in TAP_RATIO:
        readings[tap] = detector_levels(record_of(setup, DETECTOR_RECORD.format(tap=tap)), tap)
        detectors[tap] = fit_detector([row[1] for row in readings[tap]],
                                      [row[2] for row in readings[tap]])

    blockers = {frequency: (drain, output / drain)
                for frequency, (_, drain, output) in gains.items()}
    taps = {tap: readings[tap][0][3] for tap in TAP_RATIO}
    parameters = Parameters(corner=setup.corner, core=core, buffer=buffer,
                            taps=taps, blockers=blockers,
                            nf_db=noise["nf_centre"], nf_core_db=noise["nf_core"],
                            nf_band_db=noise["nf_band"], detectors=detectors)
    return parameters, {"tone": rows, "residuals": residuals, "detector": readings}


def transistor_two_tone(setup, pin_dbm=TWO_TONE_DBM, report=print):
    name = "twotone" if pin_dbm == TWO_TONE_DBM else f"twotone_{pin_dbm:g}"
    _, seconds = run_deck(setup, name, two_tone_deck(setup, pin_dbm, f"{name}.dat"))
    report(f"run {name}: {seconds:.1f} s")
    try:
        return measure(record_of(setup, f"{name}.dat"))
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None


# ---- Report --------------------------------------------------------------------

def complex_text(value):
    return f"{abs(value):.5g} at {math.degrees(np.angle(value)):7.2f} deg"


def describe(parameters, details=None):
    core, buffer, macro = parameters.core, parameters.buffer, parameters.macro
    lines = [f"corner: {parameters.corner}, band centre {FC_HZ / 1e9:.2f} GHz, "
             "input amplitude as the incident wave from 50 ohm"]
    for name, stage in (("core (source to DRN)", core), ("buffer (DRN to RFOUT)", buffer),
                        ("macro (cascade)", macro)):
        lines.append(f"{name}: a1 {complex_text(stage.a1)}, a3 {complex_text(stage.a3)} /V^2, "
                     f"a5 {complex_text(stage.a5)} /V^4")
    lines.append(f"core IIP3 alone: {iip3_dbm(core):.2f} dBm, cubic at "
                 f"{im3_phase_deg(core):.1f} deg from a1")
    # The two parts of c3: the core's cubic through the buffer, the buffer's own
    from_core = core.a3 * buffer.a1
    from_buffer = buffer.a3 * core.a1 * abs(core.a1) ** 2
    lines.append(f"buffer IIP3 referred to the input: "
                 f"{iip3_dbm(Stage(macro.a1, from_buffer)):.2f} dBm, cubic at "
                 f"{im3_phase_deg(buffer):.1f} deg from b1")
    apart = abs(math.degrees(np.angle(from_core / from_buffer)))
    lines.append(f"cubic parts of core and buffer at the output: {apart:.1f} deg apart")
    if details:
        lines.append("fit misfit, share of a1: core {:.2e}, buffer {:.2e}".format(
            *details["residuals"]))
        for level, wave, pad, drain, output in details["tone"]:
            lines.append(f"tone {level:6.1f} dBm: DRN/x {complex_text(drain / wave)}, "
                         f"RFOUT/DRN {complex_text(output / drain)}")
    lines.append(f"NF at 2.44 GHz: {parameters.nf_db:.3f} dB, core alone (at DRN) "
                 f"{parameters.nf_core_db:.3f} dB, worst over 2.40 to 2.48 GHz "
                 f"{parameters.nf_band_db:.3f} dB")
    total = 10.0 ** (parameters.nf_db / 10.0) - 1.0
    core_share = (10.0 ** (parameters.nf_core_db / 10.0) - 1.0) / total
    lines.append(f"excess noise shares: core {core_share:.1%}, buffer {1.0 - core_share:.1%}")
    for tap, detector in parameters.detectors.items():
        lines.append(f"detector {tap} tap: k {detector.k:.5g} /V, asat {detector.asat:.5g} V "
                     f"(ratio {TAP_RATIO[tap]:.4f})")
        if details:
            for level, amplitude, reading, _ in details["detector"][tap]:
                fitted = float(detector.reading(amplitude))
                lines.append(f"  {level:6.1f} dBm: a {amplitude * 1e3:.3f} mV, dV "
                             f"{reading * 1e3:.3f} mV, law {fitted * 1e3:.3f} mV")
    lines.append(f"test-mode taps over the incident wave: PAD {complex_text(parameters.taps['input'])}"
                 f", RFOUT {complex_text(parameters.taps['output'])}")
    for frequency, (drain, output) in sorted(parameters.blockers.items()):
        lines.append(f"small signal at {frequency / 1e9:.2f} GHz: DRN/x {complex_text(drain)}, "
                     f"RFOUT/DRN {complex_text(output)}")
    return lines


def model_gain_read(parameters, pin_dbm):
    """Gain read that the detector law gives for the model's tap amplitudes.

    The taps are made in test mode, so the PAD and RFOUT amplitudes take the
    test-mode small-signal ratios, RFOUT keeping the model's compression.
    """
    wave = dbm_to_amplitude(pin_dbm)
    pad = abs(parameters.taps["input"]) * wave
    macro = parameters.macro
    output = (abs(parameters.buffer.respond(parameters.core.respond(complex(wave))))
              * abs(parameters.taps["output"] / macro.a1))
    readings = [parameters.detectors[tap].reading(tap_amplitude(amplitude, tap))
                for tap, amplitude in (("input", pad), ("output", output))]
    return gain_read_db(float(readings[0]), float(readings[1]))


# ---- Model curves --------------------------------------------------------------

def compression_db(parameters, pin_dbm, stages=None):
    """Gain of one tone through both stages, in dB, through the fitted polynomials or the
    given (core, buffer) pair."""
    core, buffer = stages or (parameters.core, parameters.buffer)
    wave = complex(dbm_to_amplitude(pin_dbm))
    return 20.0 * math.log10(abs(buffer.respond(core.respond(wave))) / abs(wave))


def small_signal_db(parameters, stages=None):
    if stages is None:
        return 20.0 * math.log10(abs(parameters.macro.a1))
    core, buffer = stages
    return 20.0 * math.log10(abs(core.gain(0.0) * buffer.gain(0.0)))


def input_p1db(parameters, levels_dbm, stages=None):
    """First level where the gain has fallen 1 dB, interpolated, or None."""
    small = small_signal_db(parameters, stages)
    previous = None
    for level in levels_dbm:
        gain = compression_db(parameters, level, stages)
        if gain <= small - 1.0 and previous is not None:
            level_before, gain_before = previous
            return level_before + (level - level_before) * (gain_before - small + 1.0) / (
                gain_before - gain)
        previous = (level, gain)
    return None


def desensitised_db(parameters, blocker_hz, blocker_dbm):
    """Small-signal gain at the band centre beside a blocker.

    Each stage is taken as a memoryless nonlinearity behind its own linear
    response: the blocker is referred to the band centre by the ratio of the
    stage's small-signal gains at its frequency and at 2.44 GHz, and the wanted
    tone then sees a1 + (3/2)*a3*Ab^2 + (15/8)*a5*Ab^4. Second-order products
    at the sum and difference frequencies are taken as they are at one tone.
    """
    if blocker_hz not in parameters.blockers:
        raise ModelError(f"no small-signal gains at {blocker_hz / 1e9:.2f} GHz")
    core_centre, buffer_centre = parameters.blockers[FC_HZ]
    core_blocker, buffer_blocker = parameters.blockers[blocker_hz]

    wave = dbm_to_amplitude(blocker_dbm) * abs(core_blocker / core_centre)
    drain = abs(parameters.core.respond(complex(wave))) * abs(buffer_blocker / buffer_centre)
    gain = parameters.core.desensitised(wave) * parameters.buffer.desensitised(drain)
    return 20.0 * math.log10(abs(gain))


# ---- Records -------------------------------------------------------------------

RECORD_LEVELS_DBM  = tuple(-40.0 + 0.5 * step for step in range(81))
BLOCKER_LEVELS_DBM = tuple(-40.0 + step for step in range(41))
WANTED_DBM         = -40.0
BLOCKER_POINTS_DBM = (-20.0, -15.0)
DETECTOR_GRID_DBM  = tuple(-35.0 + 0.5 * step for step in range(41))
TWO_TONE_LEVELS    = (-35.0, -25.0)
TOLERANCE_DB       = {"compression": 0.5, "blocker": 0.5, "im3": 2.0, "im5": 3.0}

# The compression record's stage tables span the record's own levels. Its
# transistor check sits at the model's P1dB and at -6.25 dBm, midway between two
# table levels where the interpolation is weakest.
WIDE_LEVELS_DBM       = tuple(-40.0 + 2.5 * step for step in range(17))
WIDE_RECORD           = "onetone_wide.dat"
COMPARE_REFERENCE_DBM = -40.0
COMPARE_DBM           = -6.25


def blocker_points():
    return [(frequency, level) for frequency in BLOCKERS_HZ for level in BLOCKER_POINTS_DBM]


def blocker_deck(setup):
    """Wanted tone alone, then beside each blocker point in turn."""
    period = 1.0 / FC_HZ
    segment = 40 * period
    first = TONE_START
    points = blocker_points()
    stop = first + (1 + len(points)) * segment
    sources = [envelope_source([WANTED_DBM] * (1 + len(points)), segment, first),
               f"BRF    SRCW    0       v = v(ENV)*sin(2*3.141592653589793*{FC_HZ:.6e}*time)\n"]
    node = "SRCW"
    for index, frequency in enumerate(BLOCKERS_HZ):
        levels = [None] * (1 + len(points))
        for step, (other, level) in enumerate(points, start=1):
            if other == frequency:
                levels[step] = level
        source = envelope_source(levels, segment, first).replace("VENV   ENV ",
                                                                  f"VENV{index} ENV{index}")
        sources.append(source)
        following = f"SRCB{index}" if index + 1 < len(BLOCKERS_HZ) else "SRCP"
        sources.append(f"BB{index}    {following}   {node}   v = v(ENV{index})*sin("
                       f"2*3.141592653589793*{frequency:.6e}*time)\n")
        node = following
    vectors = "v(srcw) v(rfout)"
    return driven_deck(setup, "Wanted tone of the LNA macro beside a blocker",
                       "Wanted tone and blockers from a 50 ohm source", "".join(sources),
                       vectors, "blocker.dat", stop)


def blocker_gains(record):
    """Wanted gain in dB alone and beside each blocker point."""
    period = 1.0 / FC_HZ
    segment = 40 * period
    gains = []
    for index, point in enumerate([None] + blocker_points()):
        stop = TONE_START + (index + 1) * segment
        start = stop - 25 * period
        frequencies = [FC_HZ, 2 * FC_HZ]
        if point is not None:
            blocker = point[0]
            frequencies += [blocker, 2 * FC_HZ - blocker, 2 * blocker - FC_HZ, 2 * blocker,
                            FC_HZ + blocker]
        wanted = phasors(record.time, record.vectors[0], frequencies, start, stop)[0] / 2.0
        output = phasors(record.time, record.vectors[1], frequencies, start, stop)[0]
        gains.append(20.0 * math.log10(abs(output / wanted)))
    return gains


def product_powers(record, pin_dbm):
    """Fundamental, IM3 and IM5 powers of both sides of a transistor two-tone, and the
    spectral floor."""
    low, high = TONES_HZ
    samples = record.vectors[0, :-1]
    resolution = 1.0 / record.span
    power = tone_spectrum(samples, LOAD_OHM)
    found = {}
    for order in (1, 3, 5):
        below = (order + 1) // 2 * low - (order - 1) // 2 * high
        above = (order + 1) // 2 * high - (order - 1) // 2 * low
        found[order] = tuple(float(power[bin_of(frequency, resolution, f"order {order}")])
                             for frequency in (below, above))
    return found, spectral_floor(power, low, high, resolution)


def model_powers(parameters, pin_dbm):
    products = two_tone([parameters.core, parameters.buffer], dbm_to_amplitude(pin_dbm))
    return {order: tuple(amplitude_to_dbm(value) for value in products[order])
            for order in (1, 3, 5)}


def beyond(level_dbm):
    if level_dbm <= max(TONE_LEVELS_DBM):
        return ""
    return (f"above the top fitted level of {max(TONE_LEVELS_DBM):g} dBm, so the "
            "polynomial is extrapolated")


def verdict(difference, tolerance):
    return "agrees" if abs(difference) <= tolerance else "disagrees"


def write_csv(path, header, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=fields, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    print(f"written: {path}")


def wide_stages(setup, report=print):
    """Core and buffer tables from their own one-tone run over the record's levels."""
    _, seconds = run_deck(setup, "onetone_wide", tone_deck(setup, WIDE_LEVELS_DBM, WIDE_RECORD))
    report(f"run onetone_wide: {seconds:.1f} s")
    rows = tone_levels(record_of(setup, WIDE_RECORD), WIDE_LEVELS_DBM)
    return table_stages(rows)


def record_compression(setup, parameters, header, output, report=print):
    try:
        stages = wide_stages(setup, report)
    except ModelError as error:
        write_csv(output, header, ["source", "pin_dbm", "gain_db", "compression_db", "note"],
                  [{"source": "model", "note": f"failed: no stage tables ({error})"}])
        raise
    small = small_signal_db(parameters, stages)
    rows = [{"source": "model", "pin_dbm": f"{level:.1f}",
             "gain_db": f"{compression_db(parameters, level, stages):.3f}",
             "compression_db": f"{small - compression_db(parameters, level, stages):.3f}"}
            for level in RECORD_LEVELS_DBM]

    point = input_p1db(parameters, RECORD_LEVELS_DBM, stages)
    if point is None:
        rows.append({"source": "model", "note": "no 1 dB compression up to 0 dBm"})
        point = -15.0
    point = round(point, 2)
    header = header + [
        f"model rows: core and buffer tables from one-tone block run onetone_wide "
        f"({min(WIDE_LEVELS_DBM):g} to {max(WIDE_LEVELS_DBM):g} dBm in "
        f"{WIDE_LEVELS_DBM[1] - WIDE_LEVELS_DBM[0]:g} dB steps), cascaded stage by stage; "
        f"small-signal gain {small:.3f} dB, input P1dB {point:.2f} dBm",
        f"transistor rows: one-tone run compression at {COMPARE_REFERENCE_DBM:g} dBm, "
        f"the model's input P1dB and {COMPARE_DBM:g} dBm, compression against its own "
        f"{COMPARE_REFERENCE_DBM:g} dBm gain"]

    levels = (COMPARE_REFERENCE_DBM, point, COMPARE_DBM)
    try:
        run_deck(setup, "compression", tone_deck(setup, levels, "compression.dat"))
        tone = tone_levels(record_of(setup, "compression.dat"), levels)
    except ModelError as error:
        rows.append({"source": "transistor", "pin_dbm": f"{point:.2f}", "note": f"failed: {error}"})
    else:
        gains = [20.0 * math.log10(abs(row[4] / row[1])) for row in tone]
        for level, gain, name in ((point, gains[1], "the model's input P1dB"),
                                  (COMPARE_DBM, gains[2], "a level between two table levels")):
            model_drop = small - compression_db(parameters, level, stages)
            difference = model_drop - (gains[0] - gain)
            rows.append({"source": "transistor", "pin_dbm": f"{level:.2f}",
                         "gain_db": f"{gain:.3f}", "compression_db": f"{gains[0] - gain:.3f}",
                         "note": f"one tone at {name}, small-signal gain {gains[0]:.3f} dB at "
                                 f"{COMPARE_REFERENCE_DBM:g} dBm; model less transistor "
                                 f"{difference:+.3f} dB, "
                                 f"{verdict(difference, TOLERANCE_DB['compression'])} within "
                                 f"{TOLERANCE_DB['compression']} dB"})
    write_csv(output, header, ["source", "pin_dbm", "gain_db", "compression_db", "note"], rows)


def record_blocker(setup, parameters, header, output):
    small = 20.0 * math.log10(abs(parameters.macro.a1))
    rows = []
    for frequency in BLOCKERS_HZ:
        for level in BLOCKER_LEVELS_DBM:
            gain = desensitised_db(parameters, frequency, level)
            rows.append({"source": "model", "blocker_ghz": f"{frequency / 1e9:.2f}",
                         "blocker_dbm": f"{level:.1f}", "wanted_gain_db": f"{gain:.3f}",
                         "desense_db": f"{small - gain:.3f}", "note": beyond(level)})
    try:
        run_deck(setup, "blocker", blocker_deck(setup))
        gains = blocker_gains(record_of(setup, "blocker.dat"))
    except ModelError as error:
        rows.append({"source": "transistor", "note": f"failed: {error}"})
    else:
        for (frequency, level), gain in zip(blocker_points(), gains[1:]):
            model_drop = small - desensitised_db(parameters, frequency, level)
            difference = model_drop - (gains[0] - gain)
            rows.append({"source": "transistor", "blocker_ghz": f"{frequency / 1e9:.2f}",
                         "blocker_dbm": f"{level:.1f}", "wanted_gain_db": f"{gain:.3f}",
                         "desense_db": f"{gains[0] - gain:.3f}",
                         "note": f"wanted alone {gains[0]:.3f} dB; model less transistor "
                                 f"{difference:+.3f} dB, "
                                 f"{verdict(difference, TOLERANCE_DB['blocker'])} within "
                                 f"{TOLERANCE_DB['blocker']} dB"})
    write_csv(output, header, ["source", "blocker_ghz", "blocker_dbm", "wanted_gain_db",
                               "desense_db", "note"], rows)


def record_two_tone(setup, parameters, header, output):
    rows = []
    for level in TWO_TONE_LEVELS:
        model = model_powers(parameters, level)
        name = "twotone" if level == TWO_TONE_DBM else f"twotone_{level:g}"
        try:
            if not (setup.folder / f"{name}.dat").is_file():
                run_deck(setup, name, two_tone_deck(setup, level, f"{name}.dat"))
            transistor, floor = product_powers(record_of(setup, f"{name}.dat"), level)
        except (ModelError, MeasurementError) as error:
            transistor = None
            rows.append({"source": "transistor", "pin_dbm": f"{level:g}", "note": f"failed: {error}"})
        for order, label in ((1, "fundamental"), (3, "IM3"), (5, "IM5")):
            for side, index in (("low", 0), ("high", 1)):
                row = {"source": "model", "pin_dbm": f"{level:g}", "product": label, "side": side,
                       "power_dbm": f"{model[order][index]:.3f}",
                       "dbc": f"{model[order][index] - model[1][index]:.3f}"}
                rows.append(row)
                if transistor is None:
                    continue
                difference = model[order][index] - transistor[order][index]
                tolerance = TOLERANCE_DB.get(label.lower(), TOLERANCE_DB["compression"])
                rows.append({"source": "transistor", "pin_dbm": f"{level:g}", "product": label,
                             "side": side, "power_dbm": f"{transistor[order][index]:.3f}",
                             "dbc": f"{transistor[order][index] - transistor[1][index]:.3f}",
                             "note": f"model less transistor {difference:+.3f} dB, "
                                     f"{verdict(difference, tolerance)} within {tolerance} dB, "
                                     f"{transistor[order][index] - floor:.1f} dB above the "
                                     "spectral floor"})
    write_csv(output, header, ["source", "pin_dbm", "product", "side", "power_dbm", "dbc",
                               "note"], rows)


def detector_rows(parameters, readings):
    """Detector-law record rows of both taps from the block run's own readings.

    readings maps each tap to its (level, tap amplitude, reading, tap ratio) rows, as
    detector_levels gives them. The law is fitted again from them and must be the
    parameter set's own.
    """
    rows = []
    for tap, ratio in TAP_RATIO.items():
        if tap not in readings or tap not in parameters.detectors:
            raise ModelError(f"no detector readings or law at the {tap} tap")
        law = parameters.detectors[tap]
        amplitudes = [row[1] for row in readings[tap]]
        values = [row[2] for row in readings[tap]]
        again = fit_detector(amplitudes, values)
        if not (math.isclose(again.k, law.k, rel_tol=1e-6)
                and math.isclose(again.asat, law.asat, rel_tol=1e-6)):
            raise ModelError(f"{tap} tap readings give k {again.k:.5g} and asat "
                             f"{again.asat:.5g}, not the parameter set's {law.k:.5g} and "
                             f"{law.asat:.5g}")

        power = lambda amplitude: amplitude_to_dbm(amplitude / ratio)
        for amplitude, value in zip(amplitudes, values):
            rows.append({"source": "transistor", "tap": tap,
                         "power_dbm": f"{power(amplitude):.3f}", "reading_mv": f"{value * 1e3:.4f}"})

        # The output tap's block levels reach higher, so its grid runs on to the top one
        top = max(DETECTOR_GRID_DBM[-1], math.ceil(2.0 * power(max(amplitudes))) / 2.0)
        levels = np.arange(DETECTOR_GRID_DBM[0], top + 0.25, 0.5)
        grid = [dbm_to_amplitude(level) * ratio for level in levels]
        points = sorted(set(amplitudes) | set(grid))
        if np.any(1.0 + law.bend * np.square(points) <= 0):
            raise ModelError(f"{tap} tap law has a pole inside the recorded levels")
        for amplitude in points:
            rows.append({"source": "model", "tap": tap, "power_dbm": f"{power(amplitude):.3f}",
                         "reading_mv": f"{float(law.reading(amplitude)) * 1e3:.4f}"})
    return rows


def record_detector(setup, parameters, header, output, report=print):
    readings = {tap: detector_levels(record_of(setup, DETECTOR_RECORD.format(tap=tap)), tap)
                for tap in TAP_RATIO}
    rows = detector_rows(parameters, readings)
    laws = [f"{tap} tap: k {parameters.detectors[tap].k:.5g} /V, asat "
            f"{parameters.detectors[tap].asat:.5g} V, tap ratio {ratio:.4f}"
            for tap, ratio in TAP_RATIO.items()]
    header = header + [
        "model rows: reading = -k*a^2/(1 + a^2/asat^2) with a the tap node's amplitude times "
        "the tap ratio; asat is signed and a negative asat stands for "
        "-k*a^2/(1 - a^2/asat^2), a law that expands",
        *laws,
        "transistor rows: the bench run's own detector block run in test mode "
        "(detector_input.dat, detector_output.dat), VDET tone-on less tone-off, "
        f"settled at each of {', '.join(f'{level:g}' for level in DETECTOR_LEVELS_DBM)} dBm "
        "from the source",
        "power_dbm: tone at PAD (input tap) or RFOUT (output tap) as A^2/(2*50 ohm); the "
        f"law's grid runs from {DETECTOR_GRID_DBM[0]:g} dBm in 0.5 dB steps to "
        f"{DETECTOR_GRID_DBM[-1]:g} dBm or to the tap's top block level"]
    write_csv(output, header, ["source", "tap", "power_dbm", "reading_mv"], rows)


def records(folder, corner, results, init=None, report=print):
    """Model records from a finished model bench run folder."""
    folder = Path(folder)
    parameters = read_parameters(folder / PARAMETERS)
    if parameters.corner != corner:
        raise ModelError(f"{folder / PARAMETERS} is for corner {parameters.corner}, not {corner}")
    setup = Setup(header=folder / "header.spice", netlist=folder / "cells.spice",
                  folder=folder, corner=corner, init=init)
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise ModelError(f"{path}: missing from the bench run folder")

    named = folder / PARAMETERS
    if named.is_relative_to(ROOT):
        named = named.relative_to(ROOT)
    header = ["made by: make model-records (python3 -m lna.model --records)",
              f"source: model, lna/model.py fitted at {corner} from its own block runs on the "
              f"extracted lna_rf ({named})",
              f"model: gain {20 * math.log10(abs(parameters.macro.a1)):.3f} dB, IIP3 "
              f"{iip3_dbm(parameters.macro):.3f} dBm, NF {parameters.nf_db:.3f} dB",
              "transistor rows: the same netlist, header and corner as the bench run, "
              "simulated here"]
    results = Path(results)
    failed = []
    for name, action in (("detector", record_detector), ("compression", record_compression),
                         ("blocker", record_blocker), ("twotone", record_two_tone)):
        started = time.monotonic()
        lines = header[:3] if name == "detector" else header
        try:
            action(setup, parameters, lines + [f"record: {name}"],
                   results / f"model-{name}-{corner}.csv")
        except ModelError as error:
            report(f"record {name} at {corner} failed: {error}")
            failed.append(name)
            continue
        report(f"record {name} at {corner}: {time.monotonic() - started:.0f} s")
    if failed:
        raise ModelError(f"records {', '.join(failed)} failed at {corner}")


# ---- Bench ---------------------------------------------------------------------

def bench_setup():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return Setup(header=Path(os.environ["SIGNOFF_HEADER"]),
                 netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                 folder=Path(os.environ["SIGNOFF_DIR"]),
                 corner=os.environ["SIGNOFF_CORNER"])


def bench(setup):
    started = time.monotonic()
    parameters, details = fit_model(setup)
    (setup.folder / PARAMETERS).write_text(parameters.to_json())
    for line in describe(parameters, details):
        print(line)

    transistor = transistor_two_tone(setup)
    model_iip3 = iip3_dbm(parameters.macro)
    products = two_tone([parameters.core, parameters.buffer], dbm_to_amplitude(TWO_TONE_DBM))
    at_level = TWO_TONE_DBM + 10.0 * math.log10(products[1][1] / products[3][1])
    print(f"model on two tones at {TWO_TONE_DBM:g} dBm, fifth order kept: IIP3 {at_level:.3f} dBm")
    print(f"transistor two-tone at {TWO_TONE_DBM:g} dBm: IIP3 {transistor.iip3_dbm:.3f} dBm "
          f"({transistor.side} side; low {transistor.iip3_low_dbm:.3f}, high "
          f"{transistor.iip3_high_dbm:.3f})")
    print(f"model gain read at -25 dBm: {model_gain_read(parameters, -25.0):.3f} dB")
    print(f"bench time: {time.monotonic() - started:.0f} s")

    print(f"iip3_dbm = {model_iip3:.3f}")
    print(f"gain_db = {20.0 * math.log10(abs(parameters.macro.a1)):.3f}")
    print(f"nf_db = {parameters.nf_db:.3f}")
    print(f"iip3_err_db = {abs(model_iip3 - transistor.iip3_dbm):.3f}")


RECORD_CORNERS = "tt,ss"
RECORD_OUT     = "build/model-records"


def record_corner(corner, root, results, out, simulate=True):
    """Bench run through signoff at one corner, then the records from its folder."""
    folder = out / corner / "spec" / "model" / corner
    if simulate:
        bench_run(corner, root, out, folder)

    # The records run ngspice outside signoff, so they take its settings along
    init = out / corner / "spice"
    if not (init / ".spiceinit").is_file():
        raise ModelError(f"{init}: signoff left no .spiceinit")
    records(folder, corner, results, init)


def bench_run(corner, root, out, folder):
    command = ["signoff", "sim", "signoff/lna.toml", "model", "--corner", corner, "-j", "1",
               "--samples", "0", "--out", str(out / corner)]
    print("running: " + " ".join(command), flush=True)
    started = time.monotonic()
    try:
        completed = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"signoff sim could not start: {error}") from None
    print(completed.stdout, end="", flush=True)
    print(f"bench model at {corner}: {time.monotonic() - started:.0f} s", flush=True)
    if completed.returncode or not (folder / PARAMETERS).is_file():
        raise ModelError(f"bench model at {corner} left no parameter set in {folder}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lna.model",
                                     description="behavioural model of the LNA macro")
    parser.add_argument("--bench", action="store_true",
                        help="fit at signoff's corner in $SIGNOFF_DIR and compare with a "
                             "transistor two-tone")
    parser.add_argument("--records", action="store_true",
                        help="detector, compression, blocker and two-tone records against "
                             "transistor points, into results/")
    parser.add_argument("--corners", default=RECORD_CORNERS, help="corners of the records")
    parser.add_argument("--jobs", type=int, default=1, help="corners recorded at once")
    parser.add_argument("--no-sim", action="store_true",
                        help="take the bench runs already in build/model-records")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    arguments = parser.parse_args(argv)
    if arguments.bench == arguments.records:
        parser.error("give exactly one of --bench and --records")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.bench:
            bench(bench_setup())
            return 0
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    root = arguments.root.resolve()
    corners = [corner for corner in arguments.corners.split(",") if corner]
    out = root / RECORD_OUT
    failed = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {corner: pool.submit(record_corner, corner, root, root / "results", out,
                                    not arguments.no_sim)
                for corner in corners}
        for corner, job in jobs.items():
            try:
                job.result()
            except ModelError as error:
                print(f"records at {corner} failed: {error}", file=sys.stderr)
                failed.append(corner)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
