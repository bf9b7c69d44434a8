"""Waveforms of one transient, as ngspice's wrdata writes them, and what benches ask of them."""

import math
from bisect import bisect_left, bisect_right
from pathlib import Path

from ogee.errors import OgeeError


class WaveError(OgeeError):
    pass


class Wave:
    def __init__(self, time, signals, source="waveform"):
        time = list(time)
        self.source = source
        for name, values in signals.items():
            if len(values) != len(time):
                raise WaveError(f"{source}: {name} has {len(values)} points against {len(time)} times")
        if any(later < earlier for earlier, later in zip(time, time[1:])):
            raise WaveError(f"{source}: time runs backwards")

        # ngspice repeats its last time point, so of equal times the last one stands
        keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
        self.time = [time[index] for index in keep]
        self.signals = {name: [values[index] for index in keep] for name, values in signals.items()}
        if len(self.time) < 2:
            raise WaveError(f"{source}: fewer than two time points")

    @classmethod
    def read(cls, path, probes):
        """Reads `wrdata` output written with wr_singlescale and wr_vecnames: time, then the probes."""
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise WaveError(f"{path}: missing") from None
        if not lines:
            raise WaveError(f"{path}: empty")
        header = lines[0].split()
        if len(header) != len(probes) + 1:
            raise WaveError(f"{path}: {len(header)} columns in the header, expected time and {len(probes)} probes")
        columns = [[] for _ in header]
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(header):
                raise WaveError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}: line {number} is not finite")
            for column, value in zip(columns, values):
                column.append(value)
        return cls(columns[0], dict(zip(probes, columns[1:])), str(path))

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise WaveError(f"{self.source}: no signal {name}") from None

    @property
    def end(self):
        return self.time[-1]

    def at(self, name, when):
        """The signal at a time, linearly between points."""
        values = self[name]
        if not self.time[0] <= when <= self.time[-1]:
            raise WaveError(f"{self.source}: {name} asked at {when:.4g} s, outside the run")
        index = bisect_left(self.time, when)
        if self.time[index] == when:
            return values[index]
        t0, t1 = self.time[index - 1], self.time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)

    def span(self, name, start, stop):
        """Least and greatest value of a signal from start to stop, ends included."""
        if stop < start:
            raise WaveError(f"{self.source}: window {start:.4g} to {stop:.4g} s runs backwards")
        values = self[name]
        inside = values[bisect_right(self.time, start):bisect_left(self.time, stop)]
        edges = [self.at(name, start), self.at(name, stop)]
        return min(inside + edges), max(inside + edges)

    def crossings(self, name, level, start=None, stop=None):
        """Times at which a signal crosses a level, each with +1 going up or -1 going down."""
        values = self[name]
        start = self.time[0] if start is None else start
        stop = self.time[-1] if stop is None else stop
        found = []
        above = None
        previous = None
        for index in range(bisect_left(self.time, start), len(self.time)):
            when, value = self.time[index], values[index]
            if when > stop:
                break
            side = value > level
            if above is not None and side != above:
                t0, v0 = previous
                found.append((t0 + (level - v0) * (when - t0) / (value - v0), 1 if side else -1))
            above, previous = side, (when, value)
        return found
