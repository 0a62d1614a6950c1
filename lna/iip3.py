# ==============================================================================
# iip3.py   Two-tone IIP3 from a coherent transient record
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna.waveform import RecordError, read_record

TONES_HZ       = (2.440e9, 2.450e9)
LOAD_OHM       = 50.0
FLOOR_MARGIN   = 20.0       # dB, least IM3 above the spectral floor
PRODUCT_ORDER  = 7          # products up to this order are kept out of the floor
WINDOW_SLACK   = 0.01       # of a time step, window against whole beat periods
RECORD_NAME    = "iip3.dat"


class MeasurementError(ValueError):
    """A record whose spectrum cannot give a trustworthy IIP3."""


class FloorLimited(MeasurementError):
    def __init__(self, result):
        self.result = result
        super().__init__(f"{result.side} IM3 of {result.im3_dbm:.1f} dBm is "
                         f"{result.im3_dbm - result.floor_dbm:.1f} dB above the spectral floor "
                         f"of {result.floor_dbm:.1f} dBm, less than {FLOOR_MARGIN:.0f} dB")


@dataclass(frozen=True)
class TwoTone:
    pin_dbm:        float
    f_low:          float
    f_high:         float
    fund_low_dbm:   float
    fund_high_dbm:  float
    im3_low_dbm:    float
    im3_high_dbm:   float
    iip3_low_dbm:   float
    iip3_high_dbm:  float
    floor_dbm:      float
    side:           str
    window_s:       float
    samples:        int

    @property
    def iip3_dbm(self):
        return self.iip3_low_dbm if self.side == "low" else self.iip3_high_dbm

    @property
    def im3_dbm(self):
        return self.im3_low_dbm if self.side == "low" else self.im3_high_dbm

    @property
    def fund_dbm(self):
        return self.fund_low_dbm if self.side == "low" else self.fund_high_dbm


# ---- Spectrum ------------------------------------------------------------------

def watts_to_dbm(power):
    return 10.0 * np.log10(np.maximum(power, 1e-300) * 1e3)


def tone_spectrum(samples, load_ohm):
    """Power into the load at each FFT bin, in dBm, for one coherent window."""
    peak = np.abs(np.fft.rfft(samples)) * 2.0 / samples.size
    peak[0] /= 2.0
    return watts_to_dbm(peak**2 / (2.0 * load_ohm))


def bin_of(frequency, resolution, label):
    exact = frequency / resolution
    index = int(round(exact))
    if abs(exact - index) > 1e-3:
        raise MeasurementError(f"{label} at {frequency / 1e9:.4f} GHz falls between FFT bins "
                               f"({resolution / 1e6:.3f} MHz apart), window is not coherent")
    return index


def product_bins(f_low, f_high, resolution, count):
    bins = {0}
    for m in range(-PRODUCT_ORDER, PRODUCT_ORDER + 1):
        for n in range(-PRODUCT_ORDER, PRODUCT_ORDER + 1):
            if abs(m) + abs(n) <= PRODUCT_ORDER:
                index = int(round(abs(m * f_low + n * f_high) / resolution))
                if index < count:
                    bins.add(index)
    return bins


def spectral_floor(power_dbm, f_low, f_high, resolution):
    """Median bin power from half to 1.5 times the tone centre, products left out."""
    centre = 0.5 * (f_low + f_high)
    first = int(np.ceil(0.5 * centre / resolution))
    last = min(int(np.floor(1.5 * centre / resolution)), power_dbm.size - 1)
    skip = product_bins(f_low, f_high, resolution, power_dbm.size)
    quiet = [power_dbm[k] for k in range(first, last + 1) if k not in skip]
    if len(quiet) < 8:
        raise MeasurementError(f"only {len(quiet)} bins free of products for the floor, "
                               "window too short")
    return float(np.median(quiet))


# ---- Measurement ---------------------------------------------------------------

def measure(record, tones=TONES_HZ, pin_dbm=None, vector=0, load_ohm=LOAD_OHM):
    """IIP3 of the worse IM3 side of one two-tone record, refusing doubtful ones."""
    f_low, f_high = sorted(float(tone) for tone in tones)
    if not 0 < f_low < f_high:
        raise MeasurementError(f"tones {tones} must be two distinct positive frequencies")

    if pin_dbm is None:
        pin_dbm = record.closing.get("pin_dbm")
        if pin_dbm is None:
            raise MeasurementError(f"{record.path}: closing line gives no pin_dbm")
    if not 0 <= vector < record.vectors.shape[0]:
        raise MeasurementError(f"{record.path}: no vector {vector + 1} in the record")

    # Window: all rows but the last, which repeats the first in phase
    step = record.step
    window = record.span
    beat = 1.0 / (f_high - f_low)
    periods = window / beat
    if periods < 1.0 - WINDOW_SLACK * step / beat:
        raise MeasurementError(f"{record.path}: short record, {window * 1e9:.3f} ns holds less "
                               f"than one beat period of {beat * 1e9:.3f} ns")
    if abs(periods - round(periods)) * beat > WINDOW_SLACK * step:
        raise MeasurementError(f"{record.path}: window of {window * 1e9:.4f} ns is "
                               f"{periods:.5f} beat periods, not a whole number")

    im3_low_hz = 2.0 * f_low - f_high
    im3_high_hz = 2.0 * f_high - f_low
    if im3_high_hz >= 0.5 / step:
        raise MeasurementError(f"{record.path}: step of {step * 1e12:.2f} ps cannot resolve "
                               f"{im3_high_hz / 1e9:.3f} GHz")
    if im3_low_hz <= 0:
        raise MeasurementError(f"tones {f_low:.4g} and {f_high:.4g} Hz put the lower IM3 at or "
                               "below DC")

    samples = record.vectors[vector, :-1]
    resolution = 1.0 / window
    power = tone_spectrum(samples, load_ohm)

    fund_low = power[bin_of(f_low, resolution, "lower tone")]
    fund_high = power[bin_of(f_high, resolution, "upper tone")]
    im3_low = power[bin_of(im3_low_hz, resolution, "lower IM3")]
    im3_high = power[bin_of(im3_high_hz, resolution, "upper IM3")]
    floor = spectral_floor(power, f_low, f_high, resolution)

    # Each IM3 side against its own neighbouring tone
    iip3_low = pin_dbm + (fund_low - im3_low) / 2.0
    iip3_high = pin_dbm + (fund_high - im3_high) / 2.0
    side = "low" if iip3_low <= iip3_high else "high"

    result = TwoTone(pin_dbm=float(pin_dbm), f_low=f_low, f_high=f_high,
                     fund_low_dbm=float(fund_low), fund_high_dbm=float(fund_high),
                     im3_low_dbm=float(im3_low), im3_high_dbm=float(im3_high),
                     iip3_low_dbm=float(iip3_low), iip3_high_dbm=float(iip3_high),
                     floor_dbm=floor, side=side, window_s=window,
                     samples=int(samples.size))

    # Floor rule on the reported side alone, so a clean null on the other side passes
    if result.im3_dbm - floor < FLOOR_MARGIN:
        raise FloorLimited(result)
    return result


def measure_file(path, **options):
    return measure(read_record(path), **options)


# ---- Report --------------------------------------------------------------------

def describe(result):
    side_name = {"low": "lower", "high": "upper"}
    return [
        f"tones: {result.f_low / 1e9:.4f} and {result.f_high / 1e9:.4f} GHz, window "
        f"{result.window_s * 1e9:.3f} ns, {result.samples} samples",
        f"pin per tone: {result.pin_dbm:.2f} dBm",
        f"fundamental low side: {result.fund_low_dbm:.2f} dBm, high side: "
        f"{result.fund_high_dbm:.2f} dBm",
        f"IM3 low side: {result.im3_low_dbm:.2f} dBm, high side: {result.im3_high_dbm:.2f} dBm",
        f"IIP3 low side: {result.iip3_low_dbm:.2f} dBm, high side: "
        f"{result.iip3_high_dbm:.2f} dBm",
        f"spectral floor: {result.floor_dbm:.1f} dBm",
        f"reported: {side_name[result.side]} side, IM3 "
        f"{result.im3_dbm - result.floor_dbm:.1f} dB above the floor",
    ]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lna.iip3",
                                     description="IIP3 of a closed two-tone wrdata record")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("record", nargs="?", type=Path, help="wrdata record")
    source.add_argument("--post", action="store_true",
                        help=f"read $SIGNOFF_DIR/{RECORD_NAME} as the iip3 bench's post")
    parser.add_argument("--tones", nargs=2, type=float, default=TONES_HZ, metavar="HZ")
    parser.add_argument("--pin", type=float, help="input power per tone in dBm, "
                        "in place of the closing line's pin_dbm")
    parser.add_argument("--vector", type=int, default=1,
                        help="which recorded vector to measure, from 1")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    if arguments.post:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("iip3 refused: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / RECORD_NAME
    else:
        path = arguments.record

    try:
        result = measure_file(path, tones=arguments.tones, pin_dbm=arguments.pin,
                              vector=arguments.vector - 1)
    except FloorLimited as refusal:
        for line in describe(refusal.result)[:-1]:
            print(line)
        print(f"iip3 refused: {refusal}", file=sys.stderr)
        return 1
    except (RecordError, MeasurementError) as refusal:
        print(f"iip3 refused: {refusal}", file=sys.stderr)
        return 1

    for line in describe(result):
        print(line)
    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
