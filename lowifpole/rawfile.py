# ----------------------------------------------------------------------------
# rawfile.py : checked access to ngspice raw files
# ----------------------------------------------------------------------------

import logging
import pathlib

import numpy as np

logging.getLogger("spicelib").setLevel(logging.ERROR)


class RawError(ValueError):
    pass


class RawData:
    """One plot of a raw file, names folded to lower case."""

    def __init__(self, path, names, vectors):
        self.path = path
        self.names = names
        self._vectors = vectors

    def vector(self, name):
        key = self._key(name)
        if key is None:
            raise RawError(f"{self.path}: no vector '{name}'")
        return self._vectors[key]

    def has(self, name):
        return self._key(name) is not None

    def _key(self, name):
        # spicelib wraps some ngspice names in v() or i()
        key = name.lower()
        for candidate in (key, f"v({key})", f"i({key})"):
            if candidate in self._vectors:
                return candidate
        return None


def read(path):
    """Read an ngspice raw file (binary or ASCII) through spicelib.

    A file that spicelib can't parse, one with no points, non-finite values
    or vectors of unequal length raises RawError.
    """
    from spicelib import RawRead

    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = list(raw.get_trace_names())
        vectors = {}
        for name in names:
            wave = np.asarray(raw.get_wave(name))
            vectors[name.lower()] = wave
    except RawError:
        raise
    except Exception as err:  # spicelib raises many kinds on a bad file
        raise RawError(f"{path}: unreadable raw file ({type(err).__name__}: {err})") from err

    if not names:
        raise RawError(f"{path}: raw file holds no vectors")
    lengths = {len(v) for v in vectors.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawError(f"{path}: vectors are empty or of unequal length")
    for name, wave in vectors.items():
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: vector '{name}' holds non-finite values")
    return RawData(path, names, vectors)
