# ----------------------------------------------------------------------------
# stimulus.py  Piecewise-linear input sources
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Edge:
    start: float     # seconds, where the ramp leaves the old rail
    ramp:  float     # seconds, full length of the straight ramp
    level: int       # rail reached, 0 or 1


def _is_level(value):
    return not isinstance(value, bool) and value in (0, 1)


@dataclasses.dataclass(frozen=True)
class Source:
    pin:     str
    initial: int
    edges:   tuple = ()
    digits:  int = 6     # significant digits of each printed time, less one

    def __post_init__(self):
        level = self.initial
        if not _is_level(level):
            raise ValueError(f"{self.pin}: initial level {level!r} is not 0 or 1")
        for before, edge in zip((None, *self.edges), self.edges):
            if not _is_level(edge.level):
                raise ValueError(f"{self.pin}: edge at {edge.start:.4g} s goes to {edge.level!r}, not 0 or 1")
            if edge.start < 0:
                raise ValueError(f"{self.pin}: edge at {edge.start:.4g} s starts before t = 0")
            if edge.level == level:
                raise ValueError(f"{self.pin}: edge at {edge.start:.4g} s does not change the level")
            if edge.ramp <= 0:
                raise ValueError(f"{self.pin}: edge at {edge.start:.4g} s has no length")
            if before is not None and edge.start < before.start + before.ramp:
                raise ValueError(f"{self.pin}: edge at {edge.start:.4g} s starts before the last one ends")
            level = edge.level

    def corners(self, vdd):
        """(times, volts) of the PWL corners, starting at t = 0."""
        times, volts = [0.0], [self.initial * vdd]
        for edge in self.edges:
            times += [edge.start, edge.start + edge.ramp]
            volts += [(1 - edge.level) * vdd, edge.level * vdd]
        return np.array(times), np.array(volts)

    def pwl(self, vdd):
        times, volts = self.corners(vdd)
        return " ".join(f"{t:.{self.digits}e} {v:.6g}" for t, v in zip(times, volts))

    def __call__(self, time, vdd):
        times, volts = self.corners(vdd)
        return np.interp(time, times, volts)


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """The sources of one measurement point, and its load and window."""

    sources: tuple
    load:    float    # farads on each measured output
    stop:    float    # seconds, window end
    decided: bool = False    # the window ends once the point is decided, so an edge may run past it

    def __post_init__(self):
        pins = [source.pin for source in self.sources]
        if len(set(pins)) != len(pins):
            raise ValueError(f"a pin has two sources: {pins}")
        for source in self.sources:
            if not self.decided and source.edges and source.edges[-1].start + source.edges[-1].ramp > self.stop:
                raise ValueError(f"{source.pin}: an edge ends after the window")

    def source(self, pin):
        for source in self.sources:
            if source.pin == pin:
                return source
        raise KeyError(pin)
