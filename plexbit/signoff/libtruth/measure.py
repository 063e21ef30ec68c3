"""Reading a run's waveforms: threshold crossings, values at a time, window integrals."""
from __future__ import annotations

from pathlib import Path

import numpy as np


class Wave:
    """Time and named columns of one transient run (ngspice `wrdata`)."""

    def __init__(self, t: np.ndarray, cols: dict[str, np.ndarray]):
        self.t = t
        self.cols = cols

    @classmethod
    def read(cls, path: Path, names: tuple[str, ...]) -> "Wave":
        a = np.loadtxt(path, ndmin=2)
        if a.shape[1] != 2 * len(names):
            raise ValueError(f"{path}: {a.shape[1]} columns, expected {2 * len(names)}")
        t = a[:, 0]
        # ngspice repeats a time point at some breakpoints; keep the last value of each time
        keep = np.append(t[1:] != t[:-1], True)
        return cls(t[keep], {n: a[keep, 2 * i + 1] for i, n in enumerate(names)})

    def __getitem__(self, name: str) -> np.ndarray:
        return self.cols[name]

    def at(self, name: str, time: float) -> float:
        return float(np.interp(time, self.t, self.cols[name]))

    def crossings(self, name: str, level: float, rising: bool, start: float = 0.0,
                  stop: float = np.inf) -> list[float]:
        """Times in [start, stop] where the column crosses level in the given direction
        (linear interpolation between the solver's points)."""
        v = self.cols[name] - level
        t = self.t
        if rising:
            idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        else:
            idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
        out = []
        for i in idx:
            tc = t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])
            if start <= tc <= stop:
                out.append(float(tc))
        return out

    def first_crossing(self, name: str, level: float, rising: bool, start: float,
                       stop: float = np.inf) -> float | None:
        found = self.crossings(name, level, rising, start, stop)
        return found[0] if found else None

    def integral(self, values: np.ndarray, t0: float, t1: float) -> float:
        """Trapezoid integral of `values` (on self.t) over [t0, t1]."""
        inside = (self.t > t0) & (self.t < t1)
        tt = np.concatenate(([t0], self.t[inside], [t1]))
        vv = np.interp(tt, self.t, values)
        return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2)

    def mean(self, values: np.ndarray, t0: float, t1: float) -> float:
        return self.integral(values, t0, t1) / (t1 - t0)
