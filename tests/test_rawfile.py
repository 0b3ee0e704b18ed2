import struct

import numpy as np
import pytest

from cactus_eye.rawfile import RawFileError, read_raw
from conftest import write_raw


def data_start(blob):
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


def test_reads_ngspice_transient(rc_raw):
    waves = read_raw(rc_raw[0])
    assert set(waves) == {"time", "in", "out"}
    time, out = waves["time"], waves["out"]
    assert len(out) == len(time)
    # 19 time constants after the step
    assert out[np.searchsorted(time, 20e-9)] == pytest.approx(1, abs=1e-3)
    assert out[0] == 0


def test_reads_ngspice_ac(rc_raw):
    waves = read_raw(rc_raw[1])
    assert waves.axis[0] == pytest.approx(1e6)
    assert abs(waves["out"][0]) == pytest.approx(1, abs=1e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_missing_trace_raises(rc_raw):
    with pytest.raises(RawFileError, match="no trace chips"):
        read_raw(rc_raw[0])["chips"]


@pytest.mark.parametrize("cut", [1, 8, 1000])
def test_truncated_file_raises(rc_raw, tmp_path, cut):
    blob = rc_raw[0].read_bytes()
    broken = tmp_path / "truncated.raw"
    broken.write_bytes(blob[:-cut])
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_padded_file_raises(rc_raw, tmp_path):
    broken = tmp_path / "padded.raw"
    broken.write_bytes(rc_raw[0].read_bytes() + bytes(16))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_header_only_raises(rc_raw, tmp_path):
    blob = rc_raw[0].read_bytes()
    broken = tmp_path / "header.raw"
    broken.write_bytes(blob[:300])
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_wrong_point_count_raises(rc_raw, tmp_path):
    blob = rc_raw[0].read_bytes()
    broken = tmp_path / "count.raw"
    broken.write_bytes(blob.replace(b"No. Points: ", b"No. Points: 1", 1))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_text_garbage_raises(tmp_path):
    broken = tmp_path / "garbage.raw"
    broken.write_text("Title: nothing\nthis is not a raw file\n" * 20)
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_scrambled_data_raises(rc_raw, tmp_path):
    blob = bytearray(rc_raw[0].read_bytes())
    start = data_start(blob)
    for index in range(start + 100, start + 400):
        blob[index] ^= 0xFF
    broken = tmp_path / "scrambled.raw"
    broken.write_bytes(bytes(blob))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_not_a_number_raises(rc_raw, tmp_path):
    blob = bytearray(rc_raw[0].read_bytes())
    # the third value of the fifth point, v(out)
    place = data_start(blob) + (4 * 3 + 2) * 8
    blob[place:place + 8] = struct.pack("<d", float("nan"))
    broken = tmp_path / "nan.raw"
    broken.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(broken)


def test_time_running_back_raises(tmp_path):
    path = write_raw(tmp_path / "back.raw", {"time": [0, 2e-9, 1e-9, 3e-9], "chips": [0, 1, 1, 0]})
    with pytest.raises(RawFileError, match="does not rise"):
        read_raw(path)


def test_own_writer_round_trip(tmp_path):
    path = write_raw(tmp_path / "own.raw", {"time": [0, 1e-9, 2e-9], "v(chips)": [0, 1.8, 0.9]})
    waves = read_raw(path)
    assert list(waves["chips"]) == [0, 1.8, 0.9]
