"""Vectors that the benches write with ngspice echo."""

import numpy as np

from .measure import MeasureError


def read_vectors(path, names):
    """Read lines 'name v0 v1 ...' and return the named vectors as arrays."""
    vectors = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    for number, line in enumerate(lines, 1):
        fields = line.strip().strip('"').split()
        if not fields:
            continue
        try:
            vectors[fields[0]] = np.array([float(x) for x in fields[1:]])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number in vector {fields[0]}") from error
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    empty = [name for name in names if vectors[name].size == 0]
    if empty:
        raise MeasureError(f"{path}: empty vectors {', '.join(empty)}")
    return {name: vectors[name] for name in names}


def complex_vector(vectors, stem):
    real, imag = vectors[f"{stem}_re"], vectors[f"{stem}_im"]
    if real.shape != imag.shape:
        raise MeasureError(f"{stem}: real and imaginary parts differ in length")
    return real + 1j * imag


def read_table(path):
    """Read a waveform table of whitespace columns with a header line of names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled waveform data") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: header and columns disagree or no data")
    return {name: data[:, index] for index, name in enumerate(header)}
