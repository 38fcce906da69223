"""Waveforms that ngspice's wrdata writes, and the crossings that the plots are aligned on"""

import numpy


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """wrdata writes a time column before each vector's column."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path} has {table.shape[1]} columns and {table.shape[0]} lines, expected "
                        f"{2 * len(names)} columns ({', '.join(names)}) and two lines or more")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossing(time, wave, level, rising, after=None):
    """First time, after a given instant if one is given, at which a wave crosses a level in one direction."""
    above = wave > level
    steps = (above[1:] != above[:-1]) & (above[1:] == rising)
    if after is not None:
        steps &= time[1:] > after
    found = numpy.flatnonzero(steps)
    if not len(found):
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = found[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])
