# ==============================================================================
# twotone.py   Synthetic two-tone records for the IIP3 tests
# ==============================================================================

import math

import numpy as np

F_LOW    = 2.440e9
F_HIGH   = 2.450e9
BEAT     = 100e-9
STEP     = 4e-12
START    = 10e-9
LOAD     = 50.0


def amplitude(dbm):
    return math.sqrt(2.0 * LOAD * 1e-3 * 10.0 ** (dbm / 10.0))


def dbm(peak):
    return 10.0 * math.log10(peak**2 / (2.0 * LOAD) * 1e3)


def iip3_by_hand(a1, a3):
    return dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))


def cubic_for(gain_db, iip3_dbm, sign=-1.0):
    a1 = 10.0 ** (gain_db / 20.0)
    a3 = sign * 4.0 / 3.0 * a1 / amplitude(iip3_dbm) ** 2
    return a1, a3


def time_axis(span=BEAT, step=STEP, start=START):
    return start + step * np.arange(int(round(span / step)) + 1)


def cubic_output(time, pin_dbm, a1, a3, extra_low=0.0, extra_high=0.0, noise=0.0, seed=1):
    """y = a1*x + a3*x^3 for two equal tones, plus tones added at the IM3 bins."""
    peak = amplitude(pin_dbm)
    w_low = 2 * math.pi * F_LOW
    w_high = 2 * math.pi * F_HIGH
    x = peak * np.cos(w_low * time) + peak * np.cos(w_high * time)
    y = a1 * x + a3 * x**3
    y += extra_low * np.cos((2 * w_low - w_high) * time)
    y += extra_high * np.cos((2 * w_high - w_low) * time)
    if noise:
        y += np.random.default_rng(seed).normal(0.0, noise, time.size)
    return y


def im3_peak(pin_dbm, a3):
    return 0.75 * a3 * amplitude(pin_dbm) ** 3


def record_text(time, vectors, pin_dbm=-35.0, tstop=None, rows=None):
    """wrdata layout, one time column before each vector, closed as the bench closes it."""
    vectors = np.atleast_2d(vectors)
    lines = []
    for index, moment in enumerate(time):
        numbers = []
        for vector in vectors:
            numbers += [f"{moment: .8e}", f"{vector[index]: .8e}"]
        lines.append(" ".join(numbers) + " \n")

    tstop = time[-1] if tstop is None else tstop
    rows = time.size if rows is None else rows
    closing = f"# end tstop={tstop:.6G} rows={rows}"
    if pin_dbm is not None:
        closing += f" pin_dbm={pin_dbm:.6G}"
    return "".join(lines) + closing + "\n"


def write_record(path, time, vectors, **closing):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record_text(time, vectors, **closing))
    return path


def scale_upper(values, factor, span=BEAT):
    """Scale the upper tone and upper IM3 bins, as an output tilt would."""
    window = values[:-1]
    spectrum = np.fft.rfft(window)
    for frequency in (F_HIGH, 2 * F_HIGH - F_LOW):
        spectrum[int(round(frequency * span))] *= factor
    scaled = np.fft.irfft(spectrum, n=window.size)
    return np.append(scaled, scaled[0])
