"""Delay, slew, energy and charge from sampled waveforms, by the kit's thresholds."""

import numpy as np


class MeasureError(Exception):
    pass


# the kit's Liberty: delay at 50 %, slew from 20 % to 80 %
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_crossing(time, value, level, rising, start, stop):
    found = crossings(time, value, level, rising)
    found = found[(found >= start) & (found <= stop)]
    if len(found) == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V between {start:.4g} and {stop:.4g} s")
    return found[-1]


def at(time, value, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, value))


def edge(time, inp, out, vdd, in_rising, out_rising, start, stop, settle=0.05):
    """Delay and slew of the output edge that an input edge starting at start causes.

    The output must begin within settle*vdd of the other rail and end there by stop; the last
    crossings in the window count, so a hazard before the final edge does not shorten the delay.
    """
    first, final = (0.0, vdd) if out_rising else (vdd, 0.0)
    if abs(at(time, out, start) - first) > settle * vdd:
        raise MeasureError(f"output starts at {at(time, out, start):.3g} V, not near {first:g} V")
    if abs(at(time, out, stop) - final) > settle * vdd:
        raise MeasureError(f"output ends at {at(time, out, stop):.3g} V, not near {final:g} V")
    t_in = last_crossing(time, inp, DELAY_LEVEL * vdd, in_rising, start, stop)
    t_out = last_crossing(time, out, DELAY_LEVEL * vdd, out_rising, start, stop)
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if out_rising:
        t_high = last_crossing(time, out, high, True, start, stop)
        t_low = last_crossing(time, out, low, True, start, t_high)
        slew = t_high - t_low
    else:
        t_low = last_crossing(time, out, low, False, start, stop)
        t_high = last_crossing(time, out, high, False, start, t_low)
        slew = t_low - t_high
    return t_out - t_in, slew


def integral(time, value, start, stop):
    """Trapezoid integral of value over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def supply_energy(time, current, vdd, start, stop):
    """Energy a supply source delivers over [start, stop], less its settled draw at stop.

    ngspice gives a source's current into its positive node, so a supply that delivers reads negative.
    """
    delivered = -vdd * integral(time, current, start, stop)
    settled = -vdd * at(time, current, stop) * (stop - start)
    return delivered - settled


def pin_charge(time, current, start, stop):
    """Charge a driving source puts into a pin over [start, stop]."""
    return -integral(time, current, start, stop)
