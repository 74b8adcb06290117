"""ngspice raw files"""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    """A raw file that is missing, empty or cannot be read."""


def read_raw(path):
    """Return {trace name in lower case: array} of a raw file's first plot."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: the raw file is empty")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        traces = {name.lower(): np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({type(error).__name__}: {error})") from None
    if not traces or any(len(values) == 0 for values in traces.values()):
        raise RawFileError(f"{path}: the raw file holds no points")
    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1:
        raise RawFileError(f"{path}: traces of unequal length {sorted(lengths)}")
    for name, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: trace {name} holds values that are not finite")
    return traces


def trace(traces, name):
    """One trace by name, with a clear error where it is absent."""
    try:
        return traces[name.lower()]
    except KeyError:
        raise RawFileError(f"no trace {name!r}; the file has {', '.join(sorted(traces))}") from None


def axis(traces):
    """The sweep variable (time or frequency) as real numbers."""
    for name in ("time", "frequency"):
        if name in traces:
            return np.real(traces[name])
    raise RawFileError(f"no time or frequency axis; the file has {', '.join(sorted(traces))}")
