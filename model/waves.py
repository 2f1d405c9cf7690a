"""Reader for the tables that ngspice's wrdata writes."""

import pathlib

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_wave_blocks(path):
    """Every table in the file, one dict of columns each, in the order written.

    A deck that runs several analyses into one file (alter, reset) leaves one
    header line before each table.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError("%s was not written" % path)
    blocks, names, rows = [], None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            if rows:
                blocks.append((names, rows))
                rows = []
            names = fields
    if rows:
        blocks.append((names, rows))
    tables = []
    for names, rows in blocks:
        if names is None or any(len(row) != len(names) for row in rows) or len(rows) < 2:
            raise WaveformError("garbled waveform file %s" % path)
        data = np.array(rows)
        tables.append({name: data[:, k] for k, name in enumerate(names)})
    if not tables:
        raise WaveformError("garbled waveform file %s" % path)
    return tables


def read_waves(path):
    """The single table of a wrdata file."""
    tables = read_wave_blocks(path)
    if len(tables) != 1:
        raise WaveformError("%s holds %d tables, not one" % (path, len(tables)))
    return tables[0]


def wave(waves, name):
    """A column by node name, with or without v()."""
    for key in (name, "v(%s)" % name):
        if key in waves:
            return waves[key]
    raise WaveformError("no %s in the waveform table" % name)
