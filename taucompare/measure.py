# ----------------------------------------------------------------------------
# measure.py  Thresholds, edge measures and point outcomes
# ----------------------------------------------------------------------------

import dataclasses
import enum
import math

import numpy as np

from .spice.deck import node, render

RAIL_BAND = 0.10    # an output within this share of a rail has settled there


class Outcome(enum.Enum):
    CAPTURED   = "captured"     # crossed and ends at the new rail
    KEPT       = "kept"         # never crossed and ends at the old rail
    RETURNED   = "returned"     # crossed, then went back to the old rail
    UNRESOLVED = "unresolved"   # ends between the rail bands


class MeasureError(ValueError):
    """A result that its outcome makes impossible, or a missing value."""


@dataclasses.dataclass(frozen=True)
class Thresholds:
    vdd:         float
    input_rise:  float
    input_fall:  float
    output_rise: float
    output_fall: float
    lower_rise:  float
    lower_fall:  float
    upper_rise:  float
    upper_fall:  float
    derate:      float

    @classmethod
    def from_header(cls, header, vdd=None):
        vdd = header.nom_voltage if vdd is None else vdd
        return cls(vdd, header.input_rise / 100, header.input_fall / 100, header.output_rise / 100,
                   header.output_fall / 100, header.slew_lower_rise / 100, header.slew_lower_fall / 100,
                   header.slew_upper_rise / 100, header.slew_upper_fall / 100, header.slew_derate)


def edge_name(rising):
    return "rise" if rising else "fall"


# ---- Deck measures ---------------------------------------------------------

class OneLine:
    """A measure that prints one line of values under its tag."""

    @property
    def tags(self):
        return (self.tag,)

    def printed(self, times, waves, thresholds):
        """{tag: values} of the line that the deck prints."""
        return {self.tag: self.evaluate(times, waves, thresholds)}


def end_and_peak(times, volts, since, until, rising):
    """The level at `until` and the peak toward the rail that the output moves to."""
    span = window(times, volts, since, until)
    return float(span[-1]), float(span.max() if rising else span.min())


@dataclasses.dataclass(frozen=True)
class DelayMeasure(OneLine):
    """Delay and slew of one output edge after one reference edge, which a
    deck measures with .measure and a MOTIS run on its waveforms."""

    tag:              str
    reference:        str
    reference_rising: bool
    output:           str
    output_rising:    bool
    since:            float    # s, where the edge's crossings are looked for
    until:            float    # s, where the output's end level is read

    def deck(self, index, thresholds):
        return delay_measures(index, self.tag, self.reference, self.reference_rising, self.output,
                              self.output_rising, self.since, self.until, thresholds)

    def evaluate(self, times, waves, thresholds):
        """The values that the deck prints, from waveforms sampled at `times`,
        by straight lines between samples as .measure reads them."""
        t = thresholds
        output = waves[self.output]
        end, peak = end_and_peak(times, output, self.since, self.until, self.output_rising)
        values = {"end": end, "peak": peak}
        band = (1 - RAIL_BAND if self.output_rising else RAIL_BAND) * t.vdd
        if not (end > band if self.output_rising else end < band):
            return values

        input_share = t.input_rise if self.reference_rising else t.input_fall
        output_share = t.output_rise if self.output_rising else t.output_fall
        if self.output_rising:
            first, second = t.lower_rise, t.upper_rise
        else:
            first, second = t.upper_fall, t.lower_fall
        trigger = crossing_after(times, waves[self.reference], input_share * t.vdd, self.reference_rising,
                                 self.since, self.reference)
        target = crossing_after(times, output, output_share * t.vdd, self.output_rising, self.since, self.output)
        slew_from = crossing_after(times, output, first * t.vdd, self.output_rising, self.since, self.output)
        slew_to = crossing_after(times, output, second * t.vdd, self.output_rising, self.since, self.output)
        values["delay_ps"] = (target - trigger) * 1e12
        values["slew_ps"] = (slew_to - slew_from) * 1e12
        return values



@dataclasses.dataclass(frozen=True)
class ConstraintMeasure(OneLine):
    """End, peak and first and last crossing of an output judged toward one
    rail, and the crossing of its reference edge, as a setup or hold point
    prints them."""

    tag:              str
    output:           str
    output_rising:    bool
    since:            float    # s, where the output is judged from
    until:            float    # s, where its end level is read
    reference:        str
    reference_rising: bool
    reference_since:  float    # s, where the reference crossing is looked for

    def deck(self, index, thresholds):
        return constraint_measures(index, self.tag, self.output, self.output_rising, self.since, self.until,
                                   self.reference, self.reference_rising, self.reference_since, thresholds)

    def evaluate(self, times, waves, thresholds):
        t = thresholds
        output = waves[self.output]
        end, peak = end_and_peak(times, output, self.since, self.until, self.output_rising)
        values = {"end": end, "peak": peak}
        band = (1 - RAIL_BAND if self.output_rising else RAIL_BAND) * t.vdd
        output_volts = (t.output_rise if self.output_rising else t.output_fall) * t.vdd
        toward = (lambda value, level: value > level) if self.output_rising else (lambda value, level: value < level)
        if not (toward(end, band) and toward(peak, output_volts)):
            return values

        # As the deck, the output's crossings run on past the judged window
        input_volts = (t.input_rise if self.reference_rising else t.input_fall) * t.vdd
        first = crossing_after(times, output, output_volts, self.output_rising, self.since, self.output)
        last = crossing_after(times, output, output_volts, self.output_rising, self.since, self.output, last=True)
        reference = crossing_after(times, waves[self.reference], input_volts, self.reference_rising,
                                   self.reference_since, self.reference)
        values |= {"first_ps": first * 1e12, "last_ps": last * 1e12, "reference_ps": reference * 1e12}
        return values


def window(times, volts, since, until):
    """Samples of a waveform from `since` to `until`, with its values at both ends
    by straight lines, over which .measure takes a maximum or minimum."""
    inside = (times > since) & (times < until)
    return np.concatenate(([np.interp(since, times, volts)], volts[inside], [np.interp(until, times, volts)]))


def crossing_after(times, volts, level, rising, since, name, last=False, until=None):
    """First crossing of a level after `since`, or the last with `last`, in one
    direction or in either where `rising` is None, as .measure with td, and
    before `until` where one is given, as .measure with to."""
    # From the last sample before `since` that lies off the level, which
    # keeps the side of a sample on the level as the whole waveform gives it
    start = max(int(np.searchsorted(times, since, side="right")) - 1, 0)
    while start > 0 and volts[start] == level:
        start -= 1
    found, direction = crossings(times[start:], volts[start:], level)
    chosen = found >= since
    if rising is not None:
        chosen &= direction == rising
    if until is not None:
        chosen &= found <= until
    found = found[chosen]
    if len(found) == 0:
        way = "crosses" if rising is None else "rises" if rising else "falls"
        raise MeasureError(f"{name} never {way} through {level:.4g} V after {since * 1e9:.4f} ns")
    return float(found[-1] if last else found[0])


def delay_measures(index, tag, reference, reference_rising, output, output_rising, since, until, thresholds):
    """The measure lines of one output edge after one reference edge."""
    t = thresholds
    input_share = t.input_rise if reference_rising else t.input_fall
    output_share = t.output_rise if output_rising else t.output_fall
    if output_rising:
        first, second = t.lower_rise, t.upper_rise
    else:
        first, second = t.upper_fall, t.lower_fall
    return render("delay.edge.sp", index=index, tag=tag, output=node(output), reference=node(reference),
                  since=f"{since:.6e}", until=f"{until:.6e}",
                  peak="max" if output_rising else "min",
                  toward=">" if output_rising else "<",
                  band=f"{(1 - RAIL_BAND if output_rising else RAIL_BAND) * t.vdd:.6g}",
                  input_volts=f"{input_share * t.vdd:.6g}", reference_edge=edge_name(reference_rising),
                  output_volts=f"{output_share * t.vdd:.6g}", output_edge=edge_name(output_rising),
                  first_volts=f"{first * t.vdd:.6g}", second_volts=f"{second * t.vdd:.6g}")


def constraint_measures(index, tag, output, output_rising, since, until, reference, reference_rising,
                        reference_since, thresholds):
    """The measure lines of an output judged toward one rail, with its first and last crossing."""
    t = thresholds
    input_share = t.input_rise if reference_rising else t.input_fall
    output_share = t.output_rise if output_rising else t.output_fall
    return render("constraint.edge.sp", index=index, tag=tag, output=node(output), reference=node(reference),
                  since=f"{since:.6e}", until=f"{until:.6e}", reference_since=f"{reference_since:.6e}",
                  peak="max" if output_rising else "min",
                  toward=">" if output_rising else "<",
                  band=f"{(1 - RAIL_BAND if output_rising else RAIL_BAND) * t.vdd:.6g}",
                  input_volts=f"{input_share * t.vdd:.6g}", reference_edge=edge_name(reference_rising),
                  output_volts=f"{output_share * t.vdd:.6g}", output_edge=edge_name(output_rising))


def charge_measures(index, tag, pin, since, until):
    return render("capacitance.edge.sp", index=index, tag=tag, source=f"v{node(pin)}",
                  since=f"{since:.6e}", until=f"{until:.6e}")


# ---- Outcomes --------------------------------------------------------------

def outcome(values, rising, thresholds):
    """The outcome of one output edge from its end level and its peak."""
    if "end" not in values or "peak" not in values:
        raise MeasureError("an edge result needs its end level and its peak")
    vdd, end, peak = thresholds.vdd, values["end"], values["peak"]
    if not (math.isfinite(end) and math.isfinite(peak)):
        raise MeasureError(f"an edge result has an unreadable end {end} or peak {peak}")
    crossing = (thresholds.output_rise if rising else thresholds.output_fall) * vdd
    new, old = (vdd, 0.0) if rising else (0.0, vdd)
    crossed = peak >= crossing if rising else peak <= crossing
    if abs(end - new) <= RAIL_BAND * vdd:
        if not crossed:
            raise MeasureError(f"the output ends at {end:.4g} V without crossing {crossing:.4g} V")
        return Outcome.CAPTURED
    if abs(end - old) <= RAIL_BAND * vdd:
        return Outcome.RETURNED if crossed else Outcome.KEPT
    return Outcome.UNRESOLVED


def edge_figures(values, rising, thresholds):
    """(delay, slew) in seconds of an edge that must have captured."""
    found = outcome(values, rising, thresholds)
    if found is not Outcome.CAPTURED:
        raise MeasureError(f"the output {edge_name(rising)} was {found.value}, not captured")
    if "delay_ps" not in values or "slew_ps" not in values:
        raise MeasureError("a captured edge printed no delay or slew")
    delay, slew = values["delay_ps"] * 1e-12, values["slew_ps"] * 1e-12 / thresholds.derate
    if not math.isfinite(delay):
        raise MeasureError(f"delay {delay} is not a number")
    if not slew > 0:
        raise MeasureError(f"slew {slew:.4g} s is not positive")
    return delay, slew


# ---- Crossings of waveforms ------------------------------------------------

def crossings(times, volts, level):
    """(times, rising) of every crossing of a level by a sampled waveform, by
    straight lines between samples. As in ngspice's .measure, a sample on the
    level crosses to the side opposite the last sample off it, so a touch
    counts twice and a pass through a sample on the level once."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise MeasureError(f"a waveform needs as many times as voltages, at least two, not {times.shape} "
                           f"and {volts.shape}")
    if not (np.isfinite(times).all() and np.isfinite(volts).all() and math.isfinite(level)):
        raise MeasureError("a waveform or its level holds a value that is not a finite number")
    if (np.diff(times) <= 0).any():
        raise MeasureError("a waveform's times do not rise")

    side = np.sign(volts - level)
    off = side != 0
    if not off.any():
        return np.zeros(0), np.zeros(0, dtype=bool)

    # Side of each sample, a sample on the level taking the far side
    last_off = np.maximum.accumulate(np.where(off, np.arange(len(side)), -1))
    before_any = -side[off][0]
    state = np.where(off, side, -np.where(last_off >= 0, side[np.maximum(last_off, 0)], before_any))

    found = np.nonzero(state[1:] != state[:-1])[0]
    before, after = volts[found] - level, volts[found + 1] - level
    share = before / (before - after)
    return times[found] + share * (times[found + 1] - times[found]), state[found + 1] > 0


def first_crossing(times, volts, level, rising):
    """Time of the first crossing of a level in one direction."""
    found, direction = crossings(times, volts, level)
    chosen = found[direction == rising]
    if len(chosen) == 0:
        raise MeasureError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")
    return float(chosen[0])
