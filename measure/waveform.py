"""Reading ngspice wrdata files."""

import itertools
import warnings
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or trace that cannot be measured."""


def load_waveform(path, names):
    """Return (time, column, ...) for the named vectors of a wrdata file.

    The file must come from ``wrdata`` with ``wr_singlescale`` and
    ``wr_vecnames`` set. Names match case-insensitively, and a bare node
    name such as ``vctrl`` also finds ``v(vctrl)``.
    """
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    try:
        return _load(path, names)
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file ({error.reason})") from None


def _load(path, names):
    with path.open() as stream:
        for header_number, line in enumerate(stream, start=1):
            if line.strip():
                break
        else:
            raise WaveformError(f"{path}: file is empty")
    header = line.split()
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames)")
    scale = header[0].lower()
    if any(name.lower() == scale for name in header[1:]):
        raise WaveformError(f"{path}: one scale column per vector (set wr_singlescale)")
    columns = [_column_index(path, header, name) for name in names]

    # Fast read, then a line-by-line pass only to name a bad row
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=header_number, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or (data.size and data.shape[1] != len(header)):
        _raise_bad_row(path, header_number, len(header))
    if data.shape[0] == 0:
        raise WaveformError(f"{path}: header but no samples")
    if data.shape[0] < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        line = _line_of_row(path, header_number, int(np.argmin(finite)))
        raise WaveformError(f"{path}:{line}: value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        line = _line_of_row(path, header_number, int(np.argmax(steps <= 0)) + 1)
        raise WaveformError(f"{path}:{line}: time does not increase")
    return (data[:, 0].copy(),) + tuple(data[:, index].copy() for index in columns)


def check_trace(t, v, what="trace"):
    """Return t and v as float arrays after checking they form one trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveformError(f"{what}: time and value must be 1-D of one length")
    if t.size < 2:
        raise WaveformError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{what}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{what}: time does not increase")
    return t, v


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_index(path, header, name):
    wanted = name.lower()
    lowered = [column.lower() for column in header]
    matches = [i for i, column in enumerate(lowered) if column == wanted]
    if not matches:
        matches = [i for i, column in enumerate(lowered) if column == f"v({wanted})"]
    if len(matches) != 1:
        found = "no" if not matches else "more than one"
        raise WaveformError(f"{path}: {found} column named {name!r} in {' '.join(header)}")
    return matches[0]


def _sample_lines(path, header_number):
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            if number > header_number and line.strip():
                yield number, line.split()


def _line_of_row(path, header_number, row):
    number, _ = next(itertools.islice(_sample_lines(path, header_number), row, None))
    return number


def _raise_bad_row(path, header_number, width):
    for number, fields in _sample_lines(path, header_number):
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {width}")
        for field in fields:
            if not _is_number(field):
                raise WaveformError(f"{path}:{number}: {field!r} is not a number")
    raise WaveformError(f"{path}: rows could not be read as numbers")
