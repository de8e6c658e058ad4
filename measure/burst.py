"""Burst figures from the burst bench: currents, ramp, bias settling and the carrier windows."""

import math
from pathlib import Path

import numpy as np

from waveform import (CARRIER, MeasureError, dbm, locate, numbers, read_wrdata, run, tone)

TIME_KEYS = ("t_static_en", "t_static_off", "t_en", "t_tx", "t_tx_off", "clk_period", "clk_start",
             "lead_cycles", "measured_cycles", "ramp_lead_cycles", "ramp_measured_cycles", "vdd",
             "static_window", "settle_window", "final_window", "off_window")
SETTLED_PERIODS = 8
BURST_SPAN = 4e-6
TURN_ON_BAND = 0.01
SETPOINT_BAND = 0.01


def read_times(path):
    """Key and value lines; ramp_window may repeat, every other key stands once."""
    times = {"ramp_window": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2:
            raise MeasureError(f"{path}:{number}: expected a key and a value")
        key = tokens[0]
        value = numbers(tokens[1:], f"{path}:{number}")[0]
        if key == "ramp_window":
            times[key].append(value)
        elif key in TIME_KEYS and key not in times:
            times[key] = value
        else:
            raise MeasureError(f"{path}:{number}: unexpected key {key!r}")
    missing = [key for key in TIME_KEYS if key not in times]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if len(times["ramp_window"]) < 2:
        raise MeasureError(f"{path}: fewer than two ramp windows")
    return times


def period_means(time, signal, start, stop, period):
    """Mean of the signal over each whole period from start, by the trapezoidal rule."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1 or start < time[0] or start + count * period > time[-1]:
        raise MeasureError(f"periods from {start:g} s to {stop:g} s lie outside the data")
    edges = start + period * np.arange(count + 1)
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    values = np.interp(grid, time, signal)
    cumulative = np.concatenate([[0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, grid, cumulative)
    return edges[:-1], np.diff(at_edges) / period


def clock_edge(times, t):
    """The first clk period boundary at or after t."""
    period, first = times["clk_period"], times["clk_start"]
    return first + period * math.ceil((t - first) / period - 1e-9)


def settled(time, signal, times, before):
    """Mean over the whole clk periods that end at the last boundary before `before`."""
    period = times["clk_period"]
    stop = clock_edge(times, before) - period
    _, means = period_means(time, signal, stop - SETTLED_PERIODS * period, stop, period)
    return float(np.mean(means))


def first_rise(time, signal, level, after):
    """First time after `after` at which the signal rises through level, interpolated."""
    index = np.flatnonzero((time[:-1] >= after) & (signal[:-1] < level) & (signal[1:] >= level))
    if index.size == 0:
        raise MeasureError(f"no rise through {level:g} after {after:g} s")
    i = index[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def crossing(times_list, values, level):
    """First time at which a rising sequence of samples reaches level, interpolated."""
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i]:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            return times_list[i - 1] + fraction * (times_list[i] - times_list[i - 1])
    raise MeasureError(f"the output never rises through {level:g} V in the ramp windows")


def window_amplitude(time, difference, start, lead, measured):
    begin = start + lead / CARRIER
    return abs(tone(time, difference, begin, begin + measured / CARRIER))


def turn_on(time, current, vdd1, times):
    """The static mode's turn-on: when the supply current stays within 1 % of its final
    value (by clk periods), and the lowest vdd1 after it first reaches its set point."""
    period = times["clk_period"]
    start, stop = times["t_static_en"], times["t_static_off"]
    final = settled(time, current, times, stop)
    starts, means = period_means(time, current, clock_edge(times, start), clock_edge(times, stop) - period,
                                 period)
    outside = np.flatnonzero(np.abs(means - final) > TURN_ON_BAND * abs(final))
    if outside.size == 0:
        raise MeasureError("the supply current is within its final band from the enable edge")
    if outside[-1] >= len(means) - SETTLED_PERIODS:
        raise MeasureError("the static turn-on has not settled before en falls")
    settled_at = starts[outside[-1]] + period
    setpoint = settled(time, vdd1, times, stop)
    reached = first_rise(time, vdd1, setpoint * (1 - SETPOINT_BAND), start)
    after = (time >= reached) & (time <= stop)
    return final, (settled_at - start) * 1e6, float(np.min(vdd1[after]))


def measure(argv):
    folder, path = locate(argv, "burst.txt")
    times = read_times(folder / "burst_times.txt")
    time, (outp, outn, supply, vdd1, vb1, vb2, ready) = read_wrdata(path, 8, repeats=True)
    period = times["clk_period"]
    t_en, t_tx, t_off = times["t_en"], times["t_tx"], times["t_tx_off"]
    if not times["t_static_en"] < times["t_static_off"] < t_en < t_tx < t_off:
        raise MeasureError("burst_times.txt: expected t_static_en < t_static_off < t_en < t_tx < t_tx_off")

    # ngspice gives the current into the source's positive terminal
    current = -supply

    # off current from the start, the static turn-on, then standby and on in the burst
    off_current = settled(time, current, times, times["t_static_en"])
    static_current, turn_on_us, vdd1_low = turn_on(time, current, vdd1, times)
    standby_current = settled(time, current, times, t_tx)
    on_current = settled(time, current, times, t_off)
    figures = {"off_current_ua": off_current * 1e6, "static_current_ma": static_current * 1e3,
               "en_turn_on_us": turn_on_us, "vdd1_static_low_v": vdd1_low,
               "standby_current_ma": standby_current * 1e3, "on_current_ma": on_current * 1e3}

    # ready, and the bias nets against their settled standby values
    ready_time = first_rise(time, ready, times["vdd"] / 2, t_en)
    if ready_time >= t_tx:
        raise MeasureError(f"ready rises at {ready_time:g} s, after tx")
    figures["ready_us"] = (ready_time - t_en) * 1e6
    for name, net in (("vb1", vb1), ("vb2", vb2)):
        standby = settled(time, net, times, t_tx)
        on = settled(time, net, times, t_off)
        figures[f"{name}_ready_mv"] = abs(np.interp(ready_time, time, net) - standby) * 1e3
        figures[f"{name}_burst_mv"] = abs(np.interp(t_tx + BURST_SPAN, time, net) - on) * 1e3

    # supply current per clk period through both ramps
    starts, means = period_means(time, current, clock_edge(times, t_tx) - period,
                                 time[-1] - period, period)
    rising = (starts >= t_tx - period) & (starts < t_tx + BURST_SPAN)
    falling = starts >= t_off - period
    steps = np.abs(np.diff(means))
    step_ends = starts[1:]
    in_span = ((step_ends >= t_tx) & (step_ends < t_tx + BURST_SPAN)) | (step_ends >= t_off)
    figures["clk_step_ma"] = float(np.max(steps[in_span])) * 1e3
    span = on_current - standby_current
    if span <= 0:
        raise MeasureError("the supply current in the on state is not above standby")
    centres = starts[rising] + period / 2
    ramp = means[rising]
    rise_start = crossing(centres, ramp, standby_current + 0.1 * span)
    rise_stop = crossing(centres, ramp, standby_current + 0.9 * span)
    figures["rise_us"] = (rise_stop - rise_start) * 1e6
    if not np.any(falling):
        raise MeasureError("no clk periods after tx falls")

    # vdd1 against its on-state value, from tx and from tx falling, 4 us each
    vdd1_on = settled(time, vdd1, times, t_off)
    inside = ((time >= t_tx) & (time <= t_tx + BURST_SPAN)) | ((time >= t_off) & (time <= t_off + BURST_SPAN))
    if time[-1] < t_off + BURST_SPAN:
        raise MeasureError("the run stops before 4 us after tx falls")
    figures["vdd1_deviation_mv"] = float(np.max(np.abs(vdd1[inside] - vdd1_on))) * 1e3
    figures["vdd1_peak_v"] = float(np.max(vdd1))

    # carrier windows
    difference = outp - outn
    lead, measured = times["lead_cycles"], times["measured_cycles"]
    final = window_amplitude(time, difference, times["final_window"], lead, measured)
    settle = window_amplitude(time, difference, times["settle_window"], lead, measured)
    off = window_amplitude(time, difference, times["off_window"], lead, measured)
    static = window_amplitude(time, difference, times["static_window"], lead, measured)
    if final <= 0 or static <= 0:
        raise MeasureError("no carrier at the output in the on state")
    figures["output_dbm"] = dbm(final)
    figures["settle_db"] = 20 * math.log10(settle / final)
    figures["match_db"] = 20 * math.log10(final / static)
    figures["off_db"] = 20 * math.log10(max(off, 1e-12) / final)

    # the ramp's output time, 10 % to 90 % of the final amplitude, through the short windows
    ramp_lead, ramp_measured = times["ramp_lead_cycles"], times["ramp_measured_cycles"]
    ramp_times, ramp_values = [], []
    for start in times["ramp_window"]:
        ramp_times.append(start + (ramp_lead + ramp_measured / 2) / CARRIER)
        ramp_values.append(window_amplitude(time, difference, start, ramp_lead, ramp_measured))
    output_start = crossing(ramp_times, ramp_values, 0.1 * final)
    output_stop = crossing(ramp_times, ramp_values, 0.9 * final)
    figures["ramp_output_us"] = (output_stop - output_start) * 1e6
    figures["output_start_us"] = (output_start - t_tx) * 1e6
    return figures


if __name__ == "__main__":
    run(measure)
