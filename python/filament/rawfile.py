from pathlib import Path

import numpy as np
from spicelib import RawRead

HEADER_ENDS = ("Binary:", "Values:")
BYTES_PER_VALUE = 8


class RawFileError(ValueError):
    pass


class Vectors(dict):
    def __missing__(self, name):
        raise KeyError(f"no vector {name!r}; the file holds {', '.join(self)}")


# HEADER

def read_header(data):
    lines = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before its Binary: or Values: line")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in HEADER_ENDS:
            section = line
            break
        lines.append(line)

    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables:
            columns = line.split()
            if len(columns) < 3 or not columns[0].isdigit() or int(columns[0]) != len(names):
                raise RawFileError(f"unreadable variable line {line!r}")
            names.append(columns[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"unreadable header line {line!r}")
        if key.strip() == "Variables":
            in_variables = True
        fields[key.strip()] = value.strip()

    try:
        points = int(fields["No. Points"])
        variables = int(fields["No. Variables"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"header point or variable count unreadable ({error})") from None
    if points < 2:
        raise RawFileError(f"header declares {points} points; an interrupted run leaves 0")
    if variables != len(names):
        raise RawFileError(f"header declares {variables} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"vector names repeat: {names}")
    if "real" not in fields.get("Flags", "").split():
        raise RawFileError(f"only real plots are read, flags are {fields.get('Flags')!r}")

    return {
        "points": points,
        "names": names,
        "encoding": section.rstrip(":").lower(),
        "data_offset": position,
    }


# DATA SECTION

def check_binary_size(data, header):
    expected = header["data_offset"] + header["points"] * len(header["names"]) * BYTES_PER_VALUE
    if len(data) != expected:
        raise RawFileError(
            f"binary section holds {len(data) - header['data_offset']} bytes, "
            f"the header's {header['points']} points need {expected - header['data_offset']}")


def check_ascii_records(data, header):
    text = data[header["data_offset"]:].decode("ascii", errors="replace")
    if not text.endswith("\n"):
        raise RawFileError("value section does not end with a line end, so its last value may be cut")
    lines = [line for line in text.split("\n") if line.strip()]
    indices = [line for line in lines if not line.startswith("\t")]
    if len(indices) != header["points"] or len(lines) != header["points"] * len(header["names"]):
        raise RawFileError(
            f"value section holds {len(indices)} points and {len(lines)} values, "
            f"the header declares {header['points']} points of {len(header['names'])} vectors")


def spicelib_vectors(path, header):
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if len(raw.plots) != 1:
            raise RawFileError(f"file holds {len(raw.plots)} plots, one is read")
        names = raw.get_trace_names()
        vectors = {name.lower(): np.array(raw.get_wave(name), dtype=float) for name in names}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"spicelib cannot read {path}: {error}") from error

    if list(vectors) != header["names"]:
        raise RawFileError(f"spicelib reads vectors {list(vectors)}, the header lists {header['names']}")
    for name, values in vectors.items():
        if len(values) != header["points"]:
            raise RawFileError(f"{name} holds {len(values)} points, the header declares {header['points']}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{name} holds NaN or infinite values")
    return vectors


# TIME AXIS

def merge_repeated_times(vectors):
    # A time written twice, as a breakpoint can be, keeps only its later
    # sample (the solution after the break), so that every interpolation
    # sees a strictly increasing time.
    time = vectors["time"]
    step = np.diff(time)
    if np.any(step < 0):
        where = int(np.argmax(step < 0))
        raise RawFileError(f"time steps back after point {where} ({time[where]:.6g} s to {time[where + 1]:.6g} s)")
    keep = np.append(step > 0, True)
    return Vectors((name, values[keep]) for name, values in vectors.items())


def read(path):
    """Vectors of an ngspice raw file, binary or ASCII, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file {path} not found")
    data = path.read_bytes()

    header = read_header(data)
    if header["encoding"] == "binary":
        check_binary_size(data, header)
    else:
        check_ascii_records(data, header)

    vectors = spicelib_vectors(path, header)
    if header["names"][0] != "time":
        return Vectors(vectors)
    return merge_repeated_times(vectors)
