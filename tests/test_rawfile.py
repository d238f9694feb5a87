import numpy as np
import pytest

from filament.rawfile import RawFileError, read

POINTS = 112
VECTORS = ["time", "v(sine)", "v(clock)"]
RECORD = 8 * len(VECTORS)


def sine(time):
    return 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)


def clock(time):
    corners = np.array([0, 0.2, 0.25, 0.7, 0.75, 1.2, 1.25, 1.7, 1.75, 2.0]) * 1e-9
    levels = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    return np.interp(time, corners, levels)


def cut(source, destination, size):
    destination.write_bytes(source.read_bytes()[:size])
    return destination


def data_offset(data, marker):
    return data.index(marker) + len(marker)


# CASES WRITTEN BY NGSPICE

@pytest.mark.parametrize("name", ["rawfile_binary.raw", "rawfile_ascii.raw"])
def test_known_waveforms(cases, name):
    vectors = read(cases / name)
    assert list(vectors) == VECTORS
    assert all(len(values) == POINTS for values in vectors.values())
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9, abs=1e-18)
    assert np.max(np.abs(vectors["v(sine)"] - sine(time))) < 1e-9
    assert np.max(np.abs(vectors["v(clock)"] - clock(time))) < 1e-9


def test_binary_and_ascii_agree(cases):
    binary = read(cases / "rawfile_binary.raw")
    ascii = read(cases / "rawfile_ascii.raw")
    for name in VECTORS:
        assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-24)


def test_missing_vector_names_the_others(cases):
    vectors = read(cases / "rawfile_binary.raw")
    with pytest.raises(KeyError, match="v\\(clock\\)"):
        vectors["v(ref)"]


# MISSING, CUT AND PADDED FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize("shortfall", [1, 8, RECORD, 50 * RECORD])
def test_truncated_binary(cases, tmp_path, shortfall):
    source = cases / "rawfile_binary.raw"
    truncated = cut(source, tmp_path / "cut.raw", len(source.read_bytes()) - shortfall)
    with pytest.raises(RawFileError):
        read(truncated)


def test_binary_cut_inside_header(cases, tmp_path):
    truncated = cut(cases / "rawfile_binary.raw", tmp_path / "cut.raw", 150)
    with pytest.raises(RawFileError):
        read(truncated)


def test_binary_padded_with_zeros(cases, tmp_path):
    data = bytearray((cases / "rawfile_binary.raw").read_bytes())
    data[-10 * RECORD:] = bytes(10 * RECORD)
    padded = tmp_path / "padded.raw"
    padded.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="time steps back"):
        read(padded)


def test_binary_longer_than_header(cases, tmp_path):
    data = (cases / "rawfile_binary.raw").read_bytes()
    longer = tmp_path / "longer.raw"
    longer.write_bytes(data + data[-RECORD:])
    with pytest.raises(RawFileError, match="binary section"):
        read(longer)


def test_interrupted_run_declares_no_points(cases, tmp_path):
    data = (cases / "rawfile_binary.raw").read_bytes()
    header = data.replace(b"No. Points: 112", b"No. Points: 0  ", 1)
    assert header != data
    interrupted = tmp_path / "interrupted.raw"
    interrupted.write_bytes(header)
    with pytest.raises(RawFileError, match="0 points"):
        read(interrupted)


@pytest.mark.parametrize("shortfall", [2, 6, 23, 2000])
def test_truncated_ascii(cases, tmp_path, shortfall):
    source = cases / "rawfile_ascii.raw"
    truncated = cut(source, tmp_path / "cut.raw", len(source.read_bytes()) - shortfall)
    with pytest.raises(RawFileError):
        read(truncated)


@pytest.mark.parametrize("lost_lines", [1, 2, 3, 40])
def test_ascii_cut_at_a_line_end(cases, tmp_path, lost_lines):
    lines = (cases / "rawfile_ascii.raw").read_text().rstrip("\n").split("\n")
    truncated = tmp_path / "cut.raw"
    truncated.write_text("\n".join(lines[:-lost_lines]) + "\n")
    with pytest.raises(RawFileError, match="value section holds|end of file"):
        read(truncated)


def test_ascii_missing_a_point(cases, tmp_path):
    lines = (cases / "rawfile_ascii.raw").read_text().split("\n")
    first = lines.index(next(line for line in lines if line.lstrip(" ").startswith("50\t")))
    del lines[first:first + len(VECTORS)]
    damaged = tmp_path / "damaged.raw"
    damaged.write_text("\n".join(lines))
    with pytest.raises(RawFileError):
        read(damaged)


# GARBLED FILES

def test_not_a_raw_file(tmp_path):
    text = tmp_path / "log.raw"
    text.write_text("Circuit: loop bench\n\nDoing analysis at TEMP = 27\n" * 5)
    with pytest.raises(RawFileError):
        read(text)


def test_variable_count_disagrees(cases, tmp_path):
    data = (cases / "rawfile_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: 4", 1))
    with pytest.raises(RawFileError, match="variables"):
        read(garbled)


def test_garbled_binary_values(cases, tmp_path):
    data = bytearray((cases / "rawfile_binary.raw").read_bytes())
    start = data_offset(data, b"Binary:\n") + 40 * RECORD
    data[start:start + RECORD] = b"\xff" * RECORD
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="NaN"):
        read(garbled)


def test_garbled_ascii_value(cases, tmp_path):
    text = (cases / "rawfile_ascii.raw").read_text()
    position = text.index("e-", text.index(" 60\t"))
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:position] + "x-" + text[position + 2:])
    with pytest.raises(RawFileError):
        read(garbled)


# SYNTHETIC TIME AXES

def test_nan_in_a_vector(tmp_path, raw_writer):
    time = np.linspace(0, 1e-9, 11)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(RawFileError, match="NaN"):
        read(raw_writer(tmp_path / "nan.raw", {"time": time, "v(a)": values}))


def test_repeated_time_keeps_the_later_sample(tmp_path, raw_writer):
    time = np.array([0, 1, 2, 2, 3, 4]) * 1e-12
    values = np.array([0.0, 0.1, 0.2, 0.9, 1.0, 1.1])
    vectors = read(raw_writer(tmp_path / "repeat.raw", {"time": time, "V(Out)": values}))
    assert list(vectors) == ["time", "v(out)"]
    assert np.array_equal(vectors["time"], np.array([0, 1, 2, 3, 4]) * 1e-12)
    assert np.array_equal(vectors["v(out)"], [0.0, 0.1, 0.9, 1.0, 1.1])


def test_time_stepping_back(tmp_path, raw_writer):
    time = np.array([0, 1, 2, 1.5, 3]) * 1e-12
    with pytest.raises(RawFileError, match="time steps back"):
        read(raw_writer(tmp_path / "back.raw", {"time": time, "v(a)": np.zeros(5)}))
