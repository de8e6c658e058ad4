"""Burst figures from the burst bench: the static mode at codes 3 and 0, then a burst at code 3
and one at code 0: currents, ramp, bias settling and the carrier windows."""

import math
from pathlib import Path

import numpy as np

from waveform import (CARRIER, MeasureError, dbm, locate, numbers, read_wrdata, run, tone)

TIME_KEYS = ("t_static_en", "t_gain0", "t_static_off", "t_en", "t_tx", "t_tx_off", "t_tx0", "t_tx0_off", "clk_period",
             "clk_start", "measured_cycles", "vdd")
WINDOWS = ("static3", "static0_early", "static0", "settle3", "final3", "off3", "settle0", "final0", "off0")
SETTLED_PERIODS = 8
BURST_SPAN = 4e-6
TURN_ON_BAND = 0.01
SETPOINT_BAND = 0.01
SETTLED_DB = 0.5


def read_times(path):
    """Key and value lines, and window lines (name, start, lead cycles); ramp windows may repeat."""
    times, windows = {}, {"ramp": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}:{number}"
        if tokens[0] == "window":
            if len(tokens) != 4:
                raise MeasureError(f"{where}: expected window, a name, a start and lead cycles")
            name = tokens[1]
            start, lead = numbers(tokens[2:], where)
            if name == "ramp":
                windows["ramp"].append((start, lead))
            elif name in WINDOWS and name not in windows:
                windows[name] = (start, lead)
            else:
                raise MeasureError(f"{where}: unexpected window {name!r}")
            continue
        if len(tokens) != 2:
            raise MeasureError(f"{where}: expected a key and a value")
        key = tokens[0]
        value = numbers(tokens[1:], where)[0]
        if key in TIME_KEYS and key not in times:
            times[key] = value
        else:
            raise MeasureError(f"{where}: unexpected key {key!r}")
    missing = [key for key in TIME_KEYS if key not in times] + [name for name in WINDOWS if name not in windows]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if len(windows["ramp"]) < 2:
        raise MeasureError(f"{path}: fewer than two ramp windows")
    return times, windows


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


def turn_on(time, current, vdd1, times):
    """The static mode's turn-on at code 3: when the supply current stays within 1 % of its final
    value (by clk-period means, on the clk's grid before it runs), and the lowest vdd1 after it
    first reaches its set point."""
    period = times["clk_period"]
    start, stop = times["t_static_en"], times["t_gain0"]
    final = settled(time, current, times, stop)
    starts, means = period_means(time, current, clock_edge(times, start), clock_edge(times, stop) - period,
                                 period)
    outside = np.flatnonzero(np.abs(means - final) > TURN_ON_BAND * abs(final))
    if outside.size == 0:
        raise MeasureError("the supply current is within its final band from the enable edge")
    if outside[-1] >= len(means) - SETTLED_PERIODS:
        raise MeasureError("the static turn-on has not settled before the code changes")
    settled_at = starts[outside[-1]] + period
    setpoint = settled(time, vdd1, times, stop)
    reached = first_rise(time, vdd1, setpoint * (1 - SETPOINT_BAND), start)
    after = (time >= reached) & (time <= stop)
    return final, (settled_at - start) * 1e6, float(np.min(vdd1[after]))


def window_amplitude(time, difference, window, measured):
    start, lead = window
    begin = start + lead / CARRIER
    return abs(tone(time, difference, begin, begin + measured / CARRIER))


def burst_figures(time, current, vdd1, vb1, vb2, difference, times, windows, t_tx, t_off, code, static,
                  standby_current, measured):
    """One burst's figures, named with its code: settling, match, off, currents, bias and vdd1."""
    period = times["clk_period"]
    on_current = settled(time, current, times, t_off)
    figures = {f"on{code}_current_ma": on_current * 1e3}
    for name, net in (("vb1", vb1), ("vb2", vb2)):
        on = settled(time, net, times, t_off)
        figures[f"{name}_burst{code}_mv"] = abs(np.interp(t_tx + BURST_SPAN, time, net) - on) * 1e3

    # supply current per clk period through both ramps, 4 us from each edge of tx
    starts, means = period_means(time, current, clock_edge(times, t_tx) - period,
                                 clock_edge(times, t_off + BURST_SPAN), period)
    step_ends = starts[1:]
    in_span = ((step_ends >= t_tx) & (step_ends < t_tx + BURST_SPAN)) | (step_ends >= t_off)
    figures[f"clk_step{code}_ma"] = float(np.max(np.abs(np.diff(means))[in_span])) * 1e3
    span = on_current - standby_current
    if span <= 0:
        raise MeasureError(f"code {code}: the supply current in the on state is not above standby")
    rising = (starts >= t_tx - period) & (starts < t_tx + BURST_SPAN)
    centres = starts[rising] + period / 2
    rise_start = crossing(centres, means[rising], standby_current + 0.1 * span)
    rise_stop = crossing(centres, means[rising], standby_current + 0.9 * span)
    figures[f"rise{code}_us"] = (rise_stop - rise_start) * 1e6
    falling = starts >= t_off - period
    centres = starts[falling] + period / 2
    fall_start = crossing(centres, -means[falling], -(standby_current + 0.9 * span))
    fall_stop = crossing(centres, -means[falling], -(standby_current + 0.1 * span))
    figures[f"fall{code}_us"] = (fall_stop - fall_start) * 1e6
    figures[f"fall_end{code}_us"] = (fall_stop - t_off) * 1e6

    # vdd1 against its on-state value, from tx and from tx falling, 4 us each
    vdd1_on = settled(time, vdd1, times, t_off)
    inside = ((time >= t_tx) & (time <= t_tx + BURST_SPAN)) | ((time >= t_off) & (time <= t_off + BURST_SPAN))
    if time[-1] < t_off + BURST_SPAN:
        raise MeasureError(f"code {code}: the run stops before 4 us after tx falls")
    figures[f"vdd1_deviation{code}_mv"] = float(np.max(np.abs(vdd1[inside] - vdd1_on))) * 1e3

    # carrier windows
    final = window_amplitude(time, difference, windows[f"final{code}"], measured)
    settle = window_amplitude(time, difference, windows[f"settle{code}"], measured)
    off = window_amplitude(time, difference, windows[f"off{code}"], measured)
    if final <= 0:
        raise MeasureError(f"code {code}: no carrier at the output in the on state")
    figures[f"output{code}_dbm"] = dbm(final)
    figures[f"settle{code}_db"] = 20 * math.log10(settle / final)
    figures[f"match{code}_db"] = 20 * math.log10(final / static)
    figures[f"off{code}_db"] = 20 * math.log10(max(off, 1e-12) / final)
    return figures, final


def window_centre(window, measured):
    start, lead = window
    return start + (lead + measured / 2) / CARRIER


def settling_time(points, band_db=SETTLED_DB):
    """The first of (time, gain against final) points from which every later one lies within
    band_db of final, or None if the last one does not."""
    settled_at = None
    for t, ratio in points:
        inside = ratio > 0 and abs(20 * math.log10(ratio)) <= band_db
        if not inside:
            settled_at = None
        elif settled_at is None:
            settled_at = t
    return settled_at


def envelope3(time, difference, times, windows, measured):
    """Code 3's output through the ramp windows and the settle window, as (time after tx,
    amplitude against the on state) points."""
    final = window_amplitude(time, difference, windows["final3"], measured)
    points = []
    for window in [*windows["ramp"], windows["settle3"]]:
        points.append((window_centre(window, measured) - times["t_tx"],
                       window_amplitude(time, difference, window, measured) / final))
    return points


def read_run(folder, path):
    """The burst deck's times, windows and waveforms."""
    times, windows = read_times(folder / "burst_times.txt")
    time, waves = read_wrdata(path, 8, repeats=True)
    return times, windows, time, waves


def deck_figures(times, windows, time, waves):
    """Every figure of the burst deck from its times, windows and waveforms."""
    outp, outn, supply, vdd1, vb1, vb2, ready = waves
    order = ("t_static_en", "t_gain0", "t_static_off", "t_en", "t_tx", "t_tx_off", "t_tx0", "t_tx0_off")
    if not all(times[a] < times[b] for a, b in zip(order, order[1:])):
        raise MeasureError("burst_times.txt: the times are not in the order " + ", ".join(order))
    t_en, t_tx = times["t_en"], times["t_tx"]
    measured = times["measured_cycles"]

    # ngspice gives the current into the source's positive terminal
    current = -supply
    difference = outp - outn

    # the static mode: its turn-on at code 3, then code 0
    static_current, turn_on_us, vdd1_low = turn_on(time, current, vdd1, times)
    figures = {"static_current_ma": static_current * 1e3, "en_turn_on_us": turn_on_us,
               "vdd1_static_low_v": vdd1_low}
    statics = {}
    for name in ("static3", "static0_early", "static0"):
        statics[name] = window_amplitude(time, difference, windows[name], measured)
        if statics[name] <= 0:
            raise MeasureError(f"no carrier at the output in the {name} window")
    figures["static3_dbm"] = dbm(statics["static3"])
    figures["static0_dbm"] = dbm(statics["static0"])
    figures["static0_drift_db"] = 20 * math.log10(statics["static0"] / statics["static0_early"])

    # ready, and the bias nets against their settled standby values
    standby_current = settled(time, current, times, t_tx)
    figures["standby_current_ma"] = standby_current * 1e3
    ready_time = first_rise(time, ready, times["vdd"] / 2, t_en)
    if ready_time >= t_tx:
        raise MeasureError(f"ready rises at {ready_time:g} s, after tx")
    figures["ready_us"] = (ready_time - t_en) * 1e6
    for name, net in (("vb1", vb1), ("vb2", vb2)):
        standby = settled(time, net, times, t_tx)
        figures[f"{name}_ready_mv"] = abs(np.interp(ready_time, time, net) - standby) * 1e3

    # the two bursts
    burst3, final3 = burst_figures(time, current, vdd1, vb1, vb2, difference, times, windows, t_tx,
                                   times["t_tx_off"], 3, statics["static3"], standby_current, measured)
    standby0 = settled(time, current, times, times["t_tx0"])
    burst0, _ = burst_figures(time, current, vdd1, vb1, vb2, difference, times, windows, times["t_tx0"],
                              times["t_tx0_off"], 0, statics["static0"], standby0, measured)
    figures.update(burst3)
    figures.update(burst0)
    for name in ("vb1_burst", "vb2_burst", "vdd1_deviation", "clk_step"):
        unit = "ma" if name == "clk_step" else "mv"
        figures[f"{name}_{unit}"] = max(burst3[f"{name}3_{unit}"], burst0[f"{name}0_{unit}"])
    figures["vdd1_peak_v"] = float(np.max(vdd1))

    # the ramp's output time at code 3, 10 % to 90 % of the final amplitude, through the short windows
    ramp_times, ramp_values = [], []
    for window in windows["ramp"]:
        ramp_times.append(window_centre(window, measured))
        ramp_values.append(window_amplitude(time, difference, window, measured))
    output_start = crossing(ramp_times, ramp_values, 0.1 * final3)
    output_stop = crossing(ramp_times, ramp_values, 0.9 * final3)
    figures["ramp_output_us"] = (output_stop - output_start) * 1e6
    figures["output_start_us"] = (output_start - t_tx) * 1e6

    # settling at code 3 on the windows' grid: the first window from which the output stays
    # within 0.5 dB of the on state. If even the settle window is outside, we take the on-state
    # window's time, a bound from above.
    settled_at = settling_time(envelope3(time, difference, times, windows, measured))
    if settled_at is None:
        settled_at = window_centre(windows["final3"], measured) - t_tx
    figures["settling_us"] = settled_at * 1e6
    return figures


def measure(argv):
    folder, path = locate(argv, "burst.txt")
    return deck_figures(*read_run(folder, path))


if __name__ == "__main__":
    run(measure)
