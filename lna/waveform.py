# ==============================================================================
# waveform.py   Reader for closed ngspice wrdata records
# ==============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that cannot be trusted as a whole, uniform transient."""


CLOSING = re.compile(r"^# end((?: [A-Za-z_][A-Za-z0-9_]*=\S+)+)\s*$")

# ngspice's echo prints six significant digits, so the stated stop time is
# compared with that much slack as well as half a step.
ECHO_PRECISION = 6e-6
STEP_TOLERANCE = 0.01


@dataclass(frozen=True)
class Record:
    path: Path
    time: np.ndarray
    vectors: np.ndarray
    closing: dict = field(default_factory=dict)

    @property
    def rows(self):
        return self.time.size

    @property
    def step(self):
        return (self.time[-1] - self.time[0]) / (self.rows - 1)

    @property
    def span(self):
        return self.time[-1] - self.time[0]


# ---- Closing line --------------------------------------------------------------

def parse_closing(line, path):
    match = CLOSING.match(line)
    if not match:
        raise RecordError(f"{path}: no closing '# end' line, record truncated or not closed")

    fields = {}
    for item in match.group(1).split():
        key, _, text = item.partition("=")
        try:
            fields[key] = float(text)
        except ValueError:
            raise RecordError(f"{path}: closing line has a garbled value '{item}'") from None

    for key in ("tstop", "rows"):
        if key not in fields:
            raise RecordError(f"{path}: closing line lacks {key}")
    if fields["rows"] != int(fields["rows"]) or fields["rows"] < 0:
        raise RecordError(f"{path}: closing line gives a row count of {fields['rows']}")
    fields["rows"] = int(fields["rows"])
    return fields


# ---- Data rows -----------------------------------------------------------------

def parse_rows(lines, path):
    table = []
    width = None
    for number, line in enumerate(lines, start=1):
        parts = line.split()
        if width is None:
            width = len(parts)
            if width < 2 or width % 2:
                raise RecordError(f"{path}:{number}: {width} columns, expected time and "
                                  "value pairs")
        if len(parts) != width:
            raise RecordError(f"{path}:{number}: {len(parts)} columns where earlier rows "
                              f"have {width}")
        try:
            row = [float(part) for part in parts]
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: non-finite number in '{line.strip()}'")
        table.append(row)

    if not table:
        raise RecordError(f"{path}: no data rows")
    return np.array(table)


# ---- Record --------------------------------------------------------------------

def read_record(path):
    """Read a wrdata record closed by '# end tstop=T rows=N [name=value ...]'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None

    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends mid-line")
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{path}: empty record")

    closing = parse_closing(lines[-1], path)
    table = parse_rows(lines[:-1], path)

    # Several vectors come as repeated time and value pairs
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise RecordError(f"{path}: time columns disagree between vectors")
    vectors = table[:, 1::2].T

    rows = time.size
    if rows != closing["rows"]:
        raise RecordError(f"{path}: {rows} data rows, closing line states {closing['rows']}")
    if rows < 3:
        raise RecordError(f"{path}: {rows} data rows is too short for a spectrum")

    record = Record(path=path, time=time, vectors=vectors, closing=closing)
    step = record.step
    if not step > 0:
        raise RecordError(f"{path}: time does not advance")

    stop_slack = max(0.5 * step, ECHO_PRECISION * abs(closing["tstop"]))
    if abs(time[-1] - closing["tstop"]) > stop_slack:
        raise RecordError(f"{path}: record ends at {time[-1]:.6e} s, closing line states "
                          f"{closing['tstop']:.6e} s")

    deviation = np.max(np.abs(np.diff(time) - step))
    if deviation > STEP_TOLERANCE * step:
        raise RecordError(f"{path}: non-uniform time step ({deviation / step:.1%} of the mean "
                          "step), the record must be linearized")
    return record
