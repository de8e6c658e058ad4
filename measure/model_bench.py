"""Model bench: block simulations at this corner, the fit, the model run and its agreement, and the
burst deck on transistors with the model through the same burst."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

import burst
import model_fit
import split_top
from sideband import TONE_PEAK_V
from waveform import (MeasureError, dbm, numbers, read_table, read_wrdata, require_whole_cycles,
                      tone)

ROOT = Path(__file__).resolve().parents[1]
SUPPLY_RANGE = (1.08, 1.32)
DECKS = {
    "compress0": ("benches/model_compression.sp",
                  {"code_high": 0, "code_low": 0, "first_dbm": -16, "step_db": 1.5, "steps": 22}),
    "sparam": ("benches/model_sparam.sp", {"supply_low": SUPPLY_RANGE[0], "supply_high": SUPPLY_RANGE[1]}),
    "compress3": ("benches/model_compression.sp",
                  {"code_high": 1, "code_low": 1, "first_dbm": -26, "step_db": 1.5, "steps": 17}),
    "enable": ("benches/model_enable.sp", {}),
    "supply": ("benches/model_supply.sp", {}),
}
BURST_DECK = "benches/burst.sp"
# Longest first, so that three workers end close together: at typical in the
# .ci/run of commit 30a0edf the decks took 1228, 1077, 862, 418, 407 and 96 s
# in this order, beside the other benches.
RUN_ORDER = ("compress0", "burst", "sparam", "compress3", "supply", "enable")
MODEL_CLK_START_NS = 31.25
COSIM = "build/cosim/control"
BIAS_NODES = ("vdd1", "vb1", "vb2")
HOLD_TOLERANCE = 1e-4
STATIC_TOLERANCE_PCT = 5.0
# the fit that chip simulations and the logic bench use, written by make model_params
COMMITTED_FIT = "model/params_typ.txt"
FITTED_AT = re.compile(r"^# fitted at corner (\w+), ", re.M)
MODEL_SOURCES = ("model/gisvane_model.sv", "rtl/control.sv", "rtl/sequencer.sv", "rtl/gain_ctrl.sv")
KIT_CELLS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|Transient op"
                    r"|no such command|Unable to open|Undefined parameter|failed!", re.I | re.M)
# The burst deck starts from the off state, whose operating point converges only through the
# transient fallback at slow_cold, so there that fallback is no failure.
BURST_FAILED = re.compile(FAILED.pattern.replace("|Transient op", ""), re.I | re.M)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def simulate(folder, name):
    """Run one deck in its own folder and fail on any ngspice error."""
    if name == "burst":
        return simulate_burst(folder)
    deck, params = DECKS[name]
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                ROOT / "circuits/gisvane.spice", ROOT / "circuits/core_wiring.spice", folder / "split.spice"]
    lines = [f'.include "{path}"' for path in includes]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (run_folder / "includes.spice").write_text("\n".join(lines) + "\n")
    (run_folder / "run.sp").write_text((ROOT / deck).read_text())
    return ngspice(run_folder, name, FAILED)


def ngspice(run_folder, name, failed, ahead=False):
    # The burst deck is the longest run of the sign-off and starts late in its
    # queue, so it runs ahead of the others (nice -5) to keep it from being the
    # tail. Without the right to raise a priority nice warns and runs it as usual.
    command = ["nice", "-n", "-5"] * ahead + ["ngspice", "-b", "run.sp"]
    with open(run_folder / "run.log", "w") as log:
        result = subprocess.run(command, cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
    text = (run_folder / "run.log").read_text(errors="replace")
    found = failed.search(text)
    if result.returncode != 0 or found or "Doing analysis" not in text:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {run_folder / 'run.log'}")
    return run_folder


def simulate_burst(folder):
    """The burst bench's deck on this corner's cells, with the control netlist in Icarus beside it.
    ngspice lowers the case of a path in sim_args, so the compiled logic is linked into the run
    folder under a lower-case name."""
    run_folder = folder / "burst"
    run_folder.mkdir(parents=True, exist_ok=True)
    logic = ROOT / COSIM
    if not logic.is_file():
        raise MeasureError(f"no compiled control netlist at {logic} (make cosim)")
    link = run_folder / "cosim_control"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    title, body = (ROOT / BURST_DECK).read_text().split("\n", 1)
    quoted = f'sim_args=["$ROOT/{COSIM}"'
    if quoted not in body:
        raise MeasureError(f"{BURST_DECK} names no {quoted}")
    body = body.replace(quoted, 'sim_args=["./cosim_control"')

    # the deck's own include files, with the project's root written in
    def localise(match):
        (run_folder / Path(match[1]).name).write_text((ROOT / match[1]).read_text().replace("$ROOT", str(ROOT)))
        return f".include {Path(match[1]).name}"

    body = re.sub(r"(?m)^\.include \$ROOT/(\S+\.inc)\s*$", localise, body).replace("$ROOT", str(ROOT))
    lines = [f'.include "{os.environ[key]}"' for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    (run_folder / "includes.spice").write_text("\n".join(lines) + "\n")
    (run_folder / "run.sp").write_text(f"{title}\n.include includes.spice\n{body}")
    return ngspice(run_folder, "burst", BURST_FAILED, ahead=True)


def steps(folder):
    """Incident input wave, stage-2 gate and output phasors, and the input power, of each step."""
    time, (src_p, src_n, gate_p, gate_n, out_p, out_n) = read_wrdata(folder / "waves.txt", 7)
    table = read_table(folder / "steps.txt", 3)
    if len(table) < 4:
        raise MeasureError(f"{folder / 'steps.txt'}: fewer than four steps")
    rows = []
    for start, stop, pin in table[np.argsort(table[:, 2])]:
        require_whole_cycles(start, stop)
        rows.append((tone(time, src_p - src_n, start, stop) / 2, tone(time, gate_p - gate_n, start, stop),
                     tone(time, out_p - out_n, start, stop), pin))
    incident, gate, output, pin = (np.array(column) for column in zip(*rows))
    return incident, gate, output, pin


def supply_run(folder):
    """Frequencies and the gain's magnitude and phase sensitivities to ripple
    on vdd, from the supply run's steps with the bias nodes held and its ripple."""
    def gain(name):
        return model_fit.two_port(model_fit.read_ports(folder / f"chain_{name}.txt"), 1, 2)[1, 0]

    # The nodes are held at the operating point that they had free, so the gain must not move.
    moved = abs(gain("held") / gain("free") - 1)
    if moved > HOLD_TOLERANCE:
        raise MeasureError(f"holding the bias nodes at their operating point moved the gain by {moved:.2e}")

    partials = {}
    for node in ("vdd", *BIAS_NODES):
        ends = [(read_table(folder / f"step_{node}_{side}.txt", 1)[0, 0], gain(f"{node}_{side}"))
                for side in ("low", "high")]
        partials[node] = model_fit.log_sensitivity(*ends)
    frequency, columns = model_fit.read_sweep(folder / "ripple.txt")
    missing = [node for node in BIAS_NODES if f"v({node})" not in columns]
    if missing:
        raise MeasureError(f"{folder / 'ripple.txt'}: no ripple for {', '.join(missing)}")
    ripple = {node: columns[f"v({node})"] for node in BIAS_NODES}
    direct = partials.pop("vdd")
    return (frequency, *model_fit.supply_response(direct, partials, ripple))


def static_error(chain, magnitude, phase):
    """How far the bias nodes' sensitivities at the lowest frequency are from
    the chain's own static ones, in percent, which must be small."""
    static = complex(*chain)
    error = 100 * abs(complex(magnitude.real, phase.real) - static) / abs(static)
    if error > STATIC_TOLERANCE_PCT:
        raise MeasureError(f"the bias nodes' sensitivities add up to {error:.1f} % off the chain's own, "
                           "so a path from vdd to the gain is missing")
    return error


def fit(folder, vdd):
    """Model parameters and the transistors' figures from the four runs."""
    values = {"z0": model_fit.Z0, "vdd0": vdd}
    transistor = {}

    # two-ports: stage 1 per code, stage 2 from code 3
    couplings = []
    for code in model_fit.CODES:
        ports = model_fit.read_ports(folder / f"sparam/ports_code{code}.txt")
        transistor[f"s21_code{code}"] = model_fit.two_port(ports, 1, 2)[1, 0]
        first = model_fit.abcd(model_fit.two_port(ports, 3, 4))
        values.update(model_fit.chain_entries(f"t1_c{code}", first))
        if code == 3:
            values.update(model_fit.chain_entries("t2", model_fit.abcd(model_fit.two_port(ports, 5, 6))))
            transistor["stage_product"] = model_fit.two_port(ports, 3, 4)[1, 0] * model_fit.two_port(ports, 5, 6)[1, 0]
        couplings += [abs(ports[name]) for name in ("S_5_3", "S_6_3", "S_5_4", "S_6_4")]
    transistor["split_coupling_db"] = model_fit.db(max(couplings))

    # supply: gain and phase of code 3 against vdd
    supply = {}
    for side in ("low", "high"):
        ports = model_fit.read_ports(folder / f"sparam/chain_vdd_{side}.txt")
        supply[side] = (read_table(folder / f"sparam/vdd_{side}.txt", 1)[0, 0],
                        model_fit.two_port(ports, 1, 2)[1, 0])
    (v_low, s_low), (v_high, s_high) = supply["low"], supply["high"]
    if not v_low < vdd < v_high:
        raise MeasureError("the supply points do not straddle the corner's vdd")
    nominal = transistor["s21_code3"]
    values["s_mag"] = (abs(s_high) - abs(s_low)) / (abs(nominal) * (v_high - v_low))
    values["s_phase"] = float(np.angle(s_high / s_low)) / (v_high - v_low)
    transistor["supply"] = supply

    # supply against ripple frequency, in two sections under the static term
    frequency, magnitude, phase = supply_run(folder / "supply")
    sections, fit_error = model_fit.fit_sections(frequency, magnitude, phase)
    for k, (s_mag, s_phase, corner) in enumerate(sections, 1):
        values[f"s_mag_{k}"], values[f"s_phase_{k}"], values[f"f_{k}"] = s_mag, s_phase, corner
    transistor["ripple"] = (frequency, magnitude, phase, fit_error)

    # code 3 at both ends of the supply range, kept out of the fit
    transistor["range"] = {}
    for side, end in zip(("low", "high"), SUPPLY_RANGE):
        written = read_table(folder / f"sparam/vdd_range_{side}.txt", 1)[0, 0]
        if abs(written - end) > 1e-6:
            raise MeasureError(f"the {side} end of the supply range ran at {written} V, not {end} V")
        ports = model_fit.read_ports(folder / f"sparam/chain_range_{side}.txt")
        transistor["range"][end] = model_fit.two_port(ports, 1, 2)[1, 0]

    # stage 1 from code 0, where it alone sees a large input
    incident, gate, output, pin = steps(folder / "compress0")
    values["a1"], values["p1"], values["phimax1"] = model_fit.fit_rapp(np.abs(incident), gate / incident)
    transistor["code0"] = (incident, output, pin)

    # stage 2 at the output level of code 3, after the fitted stage 1
    incident, gate, output, pin = steps(folder / "compress3")
    size = np.abs(incident)
    stage1 = size * model_fit.rapp(size, values["a1"], values["p1"]) \
        * np.exp(1j * model_fit.rapp_phase(size, values["a1"], values["phimax1"]))
    gain3 = model_fit.model_gain(values, 3)
    values["a2"], values["p2"], values["phimax2"] = model_fit.fit_rapp(
        np.abs(gain3 * stage1), output / (stage1 * incident / size))
    transistor["code3"] = (incident, output, pin)
    transistor["stage_gains"] = (gate[0] / incident[0], output[0] / gate[0])
    transistor["currents"] = read_table(folder / "sparam/currents.txt", 2)[0]

    # turn-on from the supply current after en
    time, (branch, enable) = read_wrdata(folder / "enable/enable.txt", 3)
    rising = np.nonzero(enable >= vdd / 2)[0]
    if len(rising) == 0:
        raise MeasureError("en never rises in the enable run")
    values["t_delay"], values["tau"], transistor["turn_on"] = model_fit.turn_on(time, -branch, time[rising[0]])
    transistor["off_current"] = read_table(folder / "enable/off_current.txt", 1)[0, 0]
    return values, transistor


def kit_cells():
    """The kit's Verilog cell models, which the model's clock gate comes from."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [folder / name for name in KIT_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"no kit cell models {', '.join(missing)}")
    return paths


def run_model(folder, testbench, parameters, *plusargs):
    """Build a testbench of the model in Icarus, run it in folder and return what it printed."""
    folder = Path(folder).resolve()
    name = Path(testbench).stem
    binary = folder / f"{name}.vvp"
    sources = [ROOT / testbench, *(ROOT / source for source in MODEL_SOURCES)]
    libraries = [word for path in kit_cells() for word in ("-l", str(path))]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary),
                            *map(str, sources), *libraries], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={Path(parameters).resolve()}", *plusargs],
                            capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run failed, see {folder / name}.log")
    return result.stdout


def probe(folder, parameters, points):
    """The model's small-signal gains, its outputs at a list of (code, amplitude, vdd), and its turn-on."""
    points_file = Path(folder).resolve() / "points.txt"
    points_file.write_text("".join(f"{code} {amplitude:.9e} {vdd:.9e}\n" for code, amplitude, vdd in points))
    printed = run_model(folder, "model/probe_tb.sv", parameters, f"+points={points_file}")

    gains, outputs, turn_on = {}, [], None
    for line in printed.splitlines():
        words = line.split()
        if words and words[0] == "gain" and len(words) == 4:
            gains[int(words[1])] = numbers(words[2:], "probe gain")
        elif words and words[0] == "point" and len(words) == 6:
            values = numbers(words[2:], "probe point")
            outputs.append(complex(values[2], values[3]))
        elif words and words[0] == "turn_on" and len(words) == 2:
            turn_on = numbers(words[1:], "probe turn_on")[0]
    if sorted(gains) != list(model_fit.CODES) or len(outputs) != len(points) or turn_on is None:
        raise MeasureError(f"the model run printed an incomplete result, see {folder / 'probe_tb.log'}")
    return gains, np.array(outputs), turn_on


def burst_run(folder, parameters, clk_start, t_en, t_tx, t_off, sample_times):
    """The model through one burst at code 3 with the transistor bench's timing, from en to
    4.5 us after tx falls; sample times are after tx rises (s). The model's testbench starts
    clk at 31.25 ns, and the bench's times are moved so that en and tx keep their phase to it."""
    times_file = Path(folder).resolve() / "burst_times_model.txt"
    times_file.write_text("".join(f"{t * 1e9:.3f}\n" for t in sample_times))
    en_ns, tx_ns, off_ns = ((t - clk_start) * 1e9 + MODEL_CLK_START_NS for t in (t_en, t_tx, t_off))
    if en_ns <= 0:
        raise MeasureError("en rises before clk starts in the burst deck")
    printed = run_model(folder, "model/burst_tb.sv", parameters, "+code=3", f"+en_ns={en_ns:.3f}",
                        f"+tx_ns={tx_ns:.3f}", f"+off_ns={off_ns:.3f}", f"+stop_ns={off_ns + 4500:.3f}",
                        f"+times={times_file}")
    found, samples = {}, []
    for line in printed.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "sample":
            samples.append(tuple(numbers(words[1:], "burst sample")))
        elif len(words) == 2 and words[0] in ("ready_ns", "final", "settle_ns", "rise10_ns", "rise90_ns", "off_ns"):
            if words[0] in found:
                raise MeasureError(f"the model's burst run printed {words[0]} twice")
            found[words[0]] = numbers(words[1:], f"burst {words[0]}")[0]
    missing = [key for key in ("ready_ns", "final", "settle_ns", "rise10_ns", "rise90_ns", "off_ns") if key not in found]
    if missing or len(samples) != len(sample_times):
        raise MeasureError(f"the model's burst run printed no {', '.join(missing) or 'sample for every time'}, "
                           f"see {folder / 'burst_tb.log'}")
    if found["final"] <= 0:
        raise MeasureError("the model's burst run has no output in the on state")
    return found, [(t * 1e-9, gain / found["final"]) for t, gain in samples]


def burst_comparison(folder, parameters):
    """The transistors' burst figures, and the model's burst against them at code 3."""
    run_folder = folder / "burst"
    times, windows, time, waves = burst.read_run(run_folder, run_folder / "burst.txt")
    transistor = burst.deck_figures(times, windows, time, waves)
    difference = waves[0] - waves[1]
    points = burst.envelope3(time, difference, times, windows, times["measured_cycles"])

    model, samples = burst_run(folder, parameters, times["clk_start"], times["t_en"], times["t_tx"],
                               times["t_tx_off"], [t for t, _ in points])
    settled_at = burst.settling_time(samples)
    if settled_at is None:
        settled_at = burst.window_centre(windows["final3"], times["measured_cycles"]) - times["t_tx"]
    result = dict(transistor)
    result["model_ready_us"] = model["ready_ns"] / 1e3
    result["model_ramp_output_us"] = (model["rise90_ns"] - model["rise10_ns"]) / 1e3
    result["model_output_start_us"] = model["rise10_ns"] / 1e3
    result["model_settling_us"] = model["settle_ns"] / 1e3
    result["model_settling_windows_us"] = settled_at * 1e6
    result["model_off_us"] = model["off_ns"] / 1e3
    result["burst_settling_error_us"] = abs(result["model_settling_windows_us"] - transistor["settling_us"])
    result["burst_ready_error_us"] = abs(result["model_ready_us"] - transistor["ready_us"])

    # the envelope through the group steps, where the transistors' output is within 20 dB of final
    errors = [abs(20 * math.log10(model_ratio / ratio)) for (_, ratio), (_, model_ratio) in zip(points, samples)
              if ratio > 0.1 and model_ratio > 0]
    if not errors:
        raise MeasureError("no burst window lies within 20 dB of the on state on both sides")
    result["burst_envelope_error_db"] = max(errors)
    return result


def committed_fit(folder, vdd, transistor_turn_on):
    """The committed fit's turn-on at code 3 against the transistors' static turn-on in the burst
    deck, which no fit uses, printed only at the corner that the fit names, since it stands for
    that corner alone. Against the enable deck that it was fitted to, a fresh fit would agree
    by construction."""
    path = ROOT / COMMITTED_FIT
    if not path.is_file():
        raise MeasureError(f"no committed fit {COMMITTED_FIT}")
    fitted_at = FITTED_AT.search(path.read_text())
    if not fitted_at:
        raise MeasureError(f"{COMMITTED_FIT} names no corner in its header")
    if fitted_at.group(1) != os.environ.get("SIGNOFF_CORNER"):
        return {}
    run_folder = folder / "committed"
    run_folder.mkdir(exist_ok=True)
    _, _, turn_on = probe(run_folder, path, [(3, 1e-3, vdd)])
    return {"committed_turn_on_us": turn_on * 1e6,
            "committed_turn_on_error_pct": 100 * abs(turn_on - transistor_turn_on) / transistor_turn_on}


def far_ends(vdd):
    """Ends of the supply range away from this vdd, which are both ends for a vdd inside the range."""
    low, high = SUPPLY_RANGE
    if not low - 1e-6 <= vdd <= high + 1e-6:
        raise MeasureError(f"{vdd} V is outside the supply range of {low} to {high} V")
    return [end for end in SUPPLY_RANGE if abs(end - vdd) > 1e-3]


def cross_supply(ends, model, transistor):
    """The model against the transistors at the end where their gains differ most, in dB."""
    if not ends:
        raise MeasureError("no end of the supply range to compare")
    rows = [(abs(model_fit.db(model[end]) - model_fit.db(transistor[end])), end) for end in ends]
    error, end = max(rows)
    return {"cross_supply_vdd_v": end,
            "cross_supply_model_gain_db": model_fit.db(model[end]),
            "cross_supply_transistor_gain_db": model_fit.db(transistor[end]),
            "cross_supply_error_db": error}


def figures(folder, vdd):
    values, transistor = fit(folder, vdd)
    parameters = folder / "model.params"
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    view = "the core drawn and extracted" if "extracted by the project" in netlist else "the core on its schematic"
    header = (f"generated by measure/model_bench.py (make model_params copies the typ run into model/)\n"
              f"fitted at corner {corner}, {vdd} V, to the whole circuit with {view}")
    model_fit.write_parameters(parameters, values, header)
    expected = "".join(f"# {line}\n" for line in header.splitlines())
    expected += "".join(f"{code} {model_fit.db(model_fit.model_gain(values, code)):.6f} "
                        f"{math.degrees(np.angle(model_fit.model_gain(values, code))):.6f}\n"
                        for code in model_fit.CODES)
    (folder / "model.expected").write_text(expected)

    # model runs at the transistors' own inputs
    incident3, output3, pin3 = transistor["code3"]
    incident0, output0, pin0 = transistor["code0"]
    (v_low, s_low), (v_high, s_high) = transistor["supply"]["low"], transistor["supply"]["high"]
    small = 1e-3
    points = [(3, abs(x), vdd) for x in incident3] + [(0, abs(x), vdd) for x in incident0]
    points += [(3, small, v_low), (3, small, v_high)]
    points += [(3, small, end) for end in SUPPLY_RANGE]
    gains, outputs, model_turn_on = probe(folder, parameters, points)
    model3, model0 = outputs[:len(incident3)], outputs[len(incident3):len(incident3) + len(incident0)]
    model_low, model_high = outputs[-4:-2]
    model_range = {end: output / small for end, output in zip(SUPPLY_RANGE, outputs[-2:])}

    result = {}
    for code in model_fit.CODES:
        result[f"transistor_gain_code{code}_db"] = model_fit.db(transistor[f"s21_code{code}"])
        result[f"model_gain_code{code}_db"] = gains[code][0]
        result[f"gain_error_code{code}_db"] = abs(gains[code][0] - model_fit.db(transistor[f"s21_code{code}"]))
    result["gain_error_db"] = result["gain_error_code3_db"]

    # what a product of the two blocks' own gains would miss (DR2)
    result["stage_product_error_db"] = abs(model_fit.db(transistor["stage_product"]) - model_fit.db(transistor["s21_code3"]))
    phase_error = gains[3][1] - math.degrees(np.angle(transistor["s21_code3"]))
    result["phase_error_deg"] = abs((phase_error + 180) % 360 - 180)

    # compression at code 3, and the compressed point of code 0 (DR12)
    pout3 = [dbm(y) for y in output3]
    result["transistor_op1db_dbm"], point = model_fit.one_db_point(pin3, pout3)
    result["model_op1db_dbm"], _ = model_fit.one_db_point(pin3, [dbm(y) for y in model3])
    result["op1db_error_db"] = abs(result["model_op1db_dbm"] - result["transistor_op1db_dbm"])
    for name, output in (("transistor", output3), ("model", model3)):
        shift = np.degrees(np.unwrap(np.angle(output / incident3 / (output[0] / incident3[0]))))
        result[f"{name}_am_pm_deg"] = float(np.interp(point, pin3, shift))
    result["am_pm_error_deg"] = abs(result["model_am_pm_deg"] - result["transistor_am_pm_deg"])
    pout0 = [dbm(y) for y in output0]
    result["transistor_code0_op1db_dbm"], point = model_fit.one_db_point(pin0, pout0)
    result["model_code0_pout_dbm"] = float(np.interp(point, pin0, [dbm(y) for y in model0]))
    result["code0_compression_error_db"] = abs(result["model_code0_pout_dbm"] - result["transistor_code0_op1db_dbm"])

    # error budget: block gains in place, stage currents, and the 1 dB points of
    # both fitted stages put together by the cascade formula at code 3
    stage1, stage2 = transistor["stage_gains"]
    result["stage1_gain_db"] = model_fit.db(stage1)
    result["stage2_gain_db"] = model_fit.db(stage2)
    result["stage1_current_ma"], result["stage2_current_ma"] = (1e3 * value for value in transistor["currents"])
    result["stage1_ip1db_dbm"] = dbm(model_fit.one_db_amplitude(values["a1"], values["p1"]))
    result["stage2_op1db_dbm"] = dbm(model_fit.one_db_amplitude(values["a2"], values["p2"])) - 1
    stage1_at_output = abs(model_fit.model_gain(values, 3)) ** 2 * 10 ** ((result["stage1_ip1db_dbm"] - 1) / 10)
    result["stage1_op1db_dbm"] = 10 * math.log10(stage1_at_output)
    cascade = 1 / (1 / 10 ** (result["stage2_op1db_dbm"] / 10) + 1 / stage1_at_output)
    result["cascade_op1db_dbm"] = 10 * math.log10(cascade)

    # supply sensitivity and turn-on
    result["transistor_vdd_sensitivity_db_per_v"] = (model_fit.db(s_high) - model_fit.db(s_low)) / (v_high - v_low)
    result["model_vdd_sensitivity_db_per_v"] = (model_fit.db(model_high) - model_fit.db(model_low)) / (v_high - v_low)
    result["transistor_turn_on_us"] = transistor["turn_on"] * 1e6
    result["model_turn_on_us"] = model_turn_on * 1e6
    result["off_current_ua"] = transistor["off_current"] * 1e6
    result["split_coupling_db"] = transistor["split_coupling_db"]

    # supply against ripple frequency: the static part that the bias nodes'
    # sensitivities add up to, against the chain's own, the sections' fit, and
    # the sidebands that the block runs predict for the supply-tone bench
    frequency, magnitude, phase, fit_error = transistor["ripple"]
    result["supply_static_error_pct"] = static_error((values["s_mag"], values["s_phase"]), magnitude[0], phase[0])
    result["supply_fit_error_db"] = fit_error
    for k in range(1, model_fit.SECTIONS + 1):
        result[f"supply_f{k}_khz"] = values[f"f_{k}"] / 1e3
    for tone in (1e6, 10e6, 50e6):
        at = [model_fit.interpolate_response(frequency, response, tone) for response in (magnitude, phase)]
        result[f"block_sideband_{tone / 1e6:.0f}mhz_dbc"] = float(model_fit.larger_sideband_db(*at, TONE_PEAK_V))

    # the supply term carried from the corner's vdd to the far end of the supply range
    result.update(cross_supply(far_ends(vdd), model_range, transistor["range"]))

    # burst mode on transistors, and the model through the same burst
    result.update(burst_comparison(folder, parameters))
    result.update(committed_fit(folder, vdd, result["en_turn_on_us"] * 1e-6))
    return result


def main():
    folder, vdd = environment()
    (folder / "split.spice").write_text(split_top.split((ROOT / "circuits/gisvane.spice").read_text()))

    # three decks at a time, each in its own folder
    if sorted(RUN_ORDER) != sorted(("burst", *DECKS)):
        raise MeasureError("RUN_ORDER does not name every deck once")
    with ThreadPoolExecutor(max_workers=3) as pool:
        for future in [pool.submit(simulate, folder, name) for name in RUN_ORDER]:
            future.result()
    for key, value in figures(folder, vdd).items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
        print(f"{key} = {value:.6f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise MeasureError("takes no arguments")
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"model_bench: {error}")
