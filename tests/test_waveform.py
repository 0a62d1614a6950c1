# ==============================================================================
# test_waveform.py   Record reader acceptance and refusals
# ==============================================================================

import numpy as np
import pytest

from lna.waveform import RecordError, read_record
from twotone import STEP, record_text, time_axis, write_record


@pytest.fixture
def good_text():
    time = time_axis(span=2e-9)
    values = np.sin(2 * np.pi * 1e9 * time)
    return record_text(time, values, pin_dbm=-35.0)


def write(tmp_path, text, name="iip3.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- Good records --------------------------------------------------------------

def test_reads_one_vector(tmp_path, good_text):
    record = read_record(write(tmp_path, good_text))
    assert record.rows == 501
    assert record.step == pytest.approx(STEP, rel=1e-9)
    assert record.closing == {"tstop": pytest.approx(12e-9), "rows": 501, "pin_dbm": -35.0}
    assert record.vectors.shape == (1, 501)
    assert record.vectors[0, 0] == pytest.approx(np.sin(2 * np.pi * 1e9 * 10e-9), abs=1e-8)


def test_reads_two_vectors_in_order(tmp_path):
    time = time_axis(span=1e-9)
    first = np.full(time.size, 0.25)
    second = np.full(time.size, -1.5)
    record = read_record(write_record(tmp_path / "two.dat", time, [first, second]))
    assert record.vectors.shape == (2, time.size)
    assert record.vectors[0, 7] == 0.25
    assert record.vectors[1, 7] == -1.5


def test_reads_ngspice_echo_precision(tmp_path):
    # ngspice echoes a stop time of 2.9020034 us as 2.90200E-06, almost a step early
    time = time_axis(span=2e-9, start=2.9000034e-6)
    path = write_record(tmp_path / "late.dat", time, np.zeros(time.size))
    assert "tstop=2.902E-06 " in path.read_text()
    assert read_record(path).rows == 501


# ---- Missing and garbled -------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "absent.dat")


def test_empty_file(tmp_path):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, ""))


def test_garbled_number(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    lines[40] = " 1.01600000e-08  7.4526x024e-01 \n"
    with pytest.raises(RecordError, match="garbled number"):
        read_record(write(tmp_path, "".join(lines)))


def test_wrong_column_count(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    lines[40] = lines[40].rstrip() + "  1.0 \n"
    with pytest.raises(RecordError, match="columns"):
        read_record(write(tmp_path, "".join(lines)))


def test_odd_column_count(tmp_path):
    rows = "".join(f" {index * 1e-12:.8e} \n" for index in range(10))
    text = rows + "# end tstop=9E-12 rows=10\n"
    with pytest.raises(RecordError, match="time and value pairs"):
        read_record(write(tmp_path, text))


def test_not_a_number(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    lines[3] = " 1.00120000e-08  nan \n"
    with pytest.raises(RecordError, match="non-finite"):
        read_record(write(tmp_path, "".join(lines)))


def test_time_columns_disagree(tmp_path):
    time = time_axis(span=1e-9)
    text = record_text(time, [np.zeros(time.size), np.ones(time.size)])
    lines = text.splitlines(keepends=True)
    fields = lines[20].split()
    fields[2] = f"{float(fields[2]) + 1e-13:.8e}"
    lines[20] = " " + "  ".join(fields) + " \n"
    with pytest.raises(RecordError, match="time columns disagree"):
        read_record(write(tmp_path, "".join(lines)))


# ---- Truncated -----------------------------------------------------------------

def test_truncated_on_line_boundary(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    cut = int(0.87 * len(lines))
    with pytest.raises(RecordError, match="closing"):
        read_record(write(tmp_path, "".join(lines[:cut])))


def test_truncated_mid_line(tmp_path, good_text):
    lines = good_text.splitlines(keepends=True)
    cut = int(0.87 * len(lines))
    text = "".join(lines[:cut]) + lines[cut][:20]
    with pytest.raises(RecordError, match="mid-line"):
        read_record(write(tmp_path, text))


def test_truncated_closing_line(tmp_path, good_text):
    with pytest.raises(RecordError, match="mid-line"):
        read_record(write(tmp_path, good_text[:-8]))


def test_rows_cut_but_closed(tmp_path, good_text):
    # Rows lost before the closing line was appended
    lines = good_text.splitlines(keepends=True)
    cut = int(0.87 * len(lines))
    with pytest.raises(RecordError, match="closing line states"):
        read_record(write(tmp_path, "".join(lines[:cut] + lines[-1:])))


def test_row_count_disagrees(tmp_path):
    time = time_axis(span=1e-9)
    path = write_record(tmp_path / "rows.dat", time, np.zeros(time.size), rows=time.size + 1)
    with pytest.raises(RecordError, match="data rows, closing line states"):
        read_record(path)


def test_stop_time_disagrees(tmp_path):
    time = time_axis(span=1e-9)
    path = write_record(tmp_path / "stop.dat", time, np.zeros(time.size),
                        tstop=time[-1] + 2 * STEP)
    with pytest.raises(RecordError, match="closing line states"):
        read_record(path)


def test_closing_line_without_rows(tmp_path, good_text):
    text = good_text.rsplit("# end", 1)[0] + "# end tstop=1.2E-08\n"
    with pytest.raises(RecordError, match="lacks rows"):
        read_record(write(tmp_path, text))


# ---- Time step -----------------------------------------------------------------

def test_non_uniform_step(tmp_path):
    # Raw transient points, as written without linearize
    steps = np.where(np.arange(500) % 7 == 0, 1.5 * STEP, STEP)
    time = 10e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    path = write_record(tmp_path / "raw.dat", time, np.zeros(time.size))
    with pytest.raises(RecordError, match="non-uniform"):
        read_record(path)


def test_time_running_backwards(tmp_path):
    time = time_axis(span=1e-9)[::-1]
    path = write_record(tmp_path / "back.dat", time, np.zeros(time.size))
    with pytest.raises(RecordError):
        read_record(path)
