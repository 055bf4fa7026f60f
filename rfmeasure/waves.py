"""Waveform files written by ngspice's wrdata with one time scale and a header."""

import numpy as np


class WaveError(ValueError):
    """A waveform file or request that can't be measured."""


class Waves:
    def __init__(self, names, data):
        if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
            raise WaveError("waveform table has the wrong shape")
        if names[0].lower() != "time":
            raise WaveError("first column must be time")
        if not np.all(np.isfinite(data)):
            raise WaveError("waveform table holds non-numbers")
        if np.any(np.diff(data[:, 0]) < 0):
            raise WaveError("time is not increasing")
        self.time = data[:, 0]
        self.columns = {name.lower(): data[:, i] for i, name in enumerate(names)}

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise WaveError(f"{path}: empty file")
            try:
                data = np.loadtxt(handle, ndmin=2)
            except ValueError as error:
                raise WaveError(f"{path}: {error}") from error
        return cls(header, data)

    def __getitem__(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.columns:
                return self.columns[candidate]
        raise WaveError(f"no signal {name}")

    def at(self, name, when):
        """Value of a signal at one or more times, by linear interpolation."""
        when = np.asarray(when, dtype=float)
        if np.any(when < self.time[0]) or np.any(when > self.time[-1]):
            raise WaveError(f"{name}: time outside the simulated span")
        return np.interp(when, self.time, self[name])

    def crossings(self, name, level, edge="rise", start=None, stop=None):
        """Times where a signal crosses a level, interpolated, on the given edge."""
        if edge not in ("rise", "fall"):
            raise WaveError(f"unknown edge {edge}")
        values = self[name] - level
        time = self.time
        if edge == "rise":
            hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            hits = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        share = values[hits] / (values[hits] - values[hits + 1])
        times = time[hits] + share * (time[hits + 1] - time[hits])
        if start is not None:
            times = times[times >= start]
        if stop is not None:
            times = times[times <= stop]
        return times

    def last_crossing(self, name, level, edge, start, stop):
        """The last crossing in a span, or None when the signal never crosses there."""
        times = self.crossings(name, level, edge, start, stop)
        return float(times[-1]) if len(times) else None
