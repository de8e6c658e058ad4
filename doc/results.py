"""Writes doc/results.rst from the run folders of one signoff run:
results.py SIGNOFF_OUTPUT RUN_NAME > doc/results.rst"""

import re
import sys
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I)

# bench, figure, what it is, unit, decimals
TABLES = {
    "Gain and match": [
        ("sparam", "gain_db", "S21 at 2.44 GHz, code 3", "dB", 2),
        ("sparam", "step_high_db", "step, code 3 to 2", "dB", 2),
        ("sparam", "step_middle_db", "step, code 2 to 1", "dB", 2),
        ("sparam", "step_low_db", "step, code 1 to 0", "dB", 2),
        ("sparam", "peak_offset_mhz", "code-3 peak less 2.44 GHz", "MHz", 1),
        ("sparam", "isolation_db", "highest S12, 2.4 to 2.5 GHz, every code", "dB", 1),
        ("sparam", "s11_db", "S11 at 2.44 GHz, code 3", "dB", 1),
        ("sparam", "s11_max_db", "highest S11 at 2.44 GHz over the codes", "dB", 1),
        ("sparam", "s22_db", "S22 at 2.44 GHz, code 3", "dB", 1),
        ("sparam", "s22_max_db", "highest S22 at 2.44 GHz over the codes", "dB", 1),
        ("sparam", "k_min", "lowest Rollett K, 0.1 to 10 GHz", "", 0),
        ("sparam", "delta_max", "highest delta, 0.1 to 10 GHz", "", 2),
        ("sparam", "cm_damping", "stage-2 common-mode damping ratio", "", 2),
        ("noise", "nf_db_code3", "noise figure estimate, code 3", "dB", 2),
        ("noise", "nf_db_code2", "noise figure estimate, code 2", "dB", 2),
        ("noise", "nf_db_code1", "noise figure estimate, code 1", "dB", 2),
        ("noise", "nf_db_code0", "noise figure estimate, code 0", "dB", 2),
        ("noise", "termination_share_pct", "share of the output noise from the input terminations, code 3", "%", 1),
    ],
    "Large signal and supply": [
        ("compression", "op1db_dbm", "output 1 dB compression point, code 3", "dBm", 2),
        ("compression", "stage1_peak_v", "stage-1 drain peak up to the 1 dB point", "V", 3),
        ("compression", "stage2_peak_v", "stage-2 drain peak up to the 1 dB point", "V", 3),
        ("compression", "max_input_dbm", "available input at which the first drain reaches its maximum", "dBm", 1),
        ("supply_tone", "sideband_dbc", "larger sideband, 10 mV at 10 MHz on vdd, 0 dBm out", "dBc", 1),
        ("supply_tone", "vdd_sensitivity_db_per_v", "gain sensitivity to vdd", "dB/V", 1),
        ("chain", "gain_db", "gain of the whole circuit, transient, code 3", "dB", 2),
        ("chain", "op_supply_ma", "supply current, code 3", "mA", 1),
        ("chain", "power_mw", "supply power, code 3, from the transient", "mW", 1),
        ("model", "stage1_current_ma", "stage-1 current, code 3", "mA", 2),
        ("model", "stage2_current_ma", "stage-2 current, code 3", "mA", 2),
        ("model", "off_current_ua", "supply current with en low", "uA", 1),
    ],
    "Bias": [
        ("loop", "pm1_deg", "phase margin, loop 1", "deg", 1),
        ("loop", "pm2_deg", "phase margin, loop 2", "deg", 1),
        ("loop", "headroom1_mv", "ota1 headroom (Vds - Vdsat)", "mV", 0),
        ("loop", "headroom2_mv", "ota2 headroom (Vds - Vdsat)", "mV", 0),
        ("loop", "pm3_deg", "phase margin, stage-1 feed loop", "deg", 1),
        ("loop", "pm3_light_deg", "phase margin, stage-1 feed loop with stage 1 off", "deg", 1),
        ("loop", "feed_headroom_mv", "feed headroom (Vds - Vdsat)", "mV", 0),
        ("loop", "vdd1_ratio", "stage-1 feed, vdd1 over vdd", "", 3),
        ("startup", "ref_error_pct", "reference error 2 us after the ramp, en tied to vdd", "%", 4),
        ("startup_late", "ref_error_pct", "reference error 2 us after a late en", "%", 4),
        ("startup_late", "off_current_ua", "supply current with en low, from the transient", "uA", 1),
    ],
    "Model against the transistors": [
        ("model", "transistor_gain_code3_db", "transistors, S21 at code 3", "dB", 3),
        ("model", "model_gain_code3_db", "model, G(3)", "dB", 3),
        ("model", "gain_error_db", "model gain error, code 3", "dB", 3),
        ("model", "cross_supply_error_db", "model gain error at the far end of the supply range, code 3", "dB", 3),
        ("model", "gain_error_code0_db", "model gain error, code 0", "dB", 3),
        ("model", "stage_product_error_db", "error of a product of the two blocks' own gains", "dB", 1),
        ("model", "stage1_gain_db", "stage 1 in place, incident wave to stage-2 gates", "dB", 2),
        ("model", "stage2_gain_db", "stage 2 in place, stage-2 gates to the load", "dB", 2),
        ("model", "stage1_ip1db_dbm", "stage 1 fitted, input 1 dB point", "dBm", 1),
        ("model", "stage1_op1db_dbm", "stage 1 fitted, 1 dB point referred to the output", "dBm", 1),
        ("model", "stage2_op1db_dbm", "stage 2 fitted, output 1 dB point", "dBm", 2),
        ("model", "cascade_op1db_dbm", "both by the cascade formula, code 3", "dBm", 2),
        ("model", "transistor_op1db_dbm", "transistors, output 1 dB point, code 3", "dBm", 2),
        ("model", "model_op1db_dbm", "model, output 1 dB point, code 3", "dBm", 2),
        ("model", "am_pm_error_deg", "AM-PM error at the code-3 1 dB point", "deg", 2),
        ("model", "transistor_code0_op1db_dbm", "transistors, output 1 dB point, code 0", "dBm", 2),
        ("model", "code0_compression_error_db", "model error there", "dB", 2),
        ("model", "transistor_vdd_sensitivity_db_per_v", "transistors, gain against vdd, code 3", "dB/V", 2),
        ("model", "model_vdd_sensitivity_db_per_v", "model, gain against vdd", "dB/V", 2),
    ],
}
WORST_OF_MANY = {"ref_error_pct": max}


def figures(folder):
    """Every `name = number` of a run folder's logs; a name printed twice keeps its largest value."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                key, value = match.group(1), float(match.group(2))
                found[key] = WORST_OF_MANY.get(key, lambda old, new: new)(found[key], value) if key in found else value
    return found


def table(title, rows, runs):
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "   :widths: 44 8 " + " ".join(["12"] * len(CORNERS)), "",
             "   * - Figure", "     - Unit", *[f"     - {corner}" for corner in CORNERS]]
    for bench, name, label, unit, decimals in rows:
        cells = []
        for corner in CORNERS:
            value = runs.get((bench, corner), {}).get(name)
            if value is None:
                raise SystemExit(f"results.py: no {bench}.{name} at {corner}")
            cells.append(f"{value:.{decimals}f}")
        lines += [f"   * - {label}", f"     - {unit}", *[f"     - {cell}" for cell in cells]]
    return lines + [""]


def main(output, run_name):
    spec = Path(output) / "spec"
    runs = {}
    for bench in {row[0] for rows in TABLES.values() for row in rows}:
        for corner in CORNERS:
            folder = spec / bench / corner
            if not folder.is_dir():
                raise SystemExit(f"results.py: no run folder {folder}")
            runs[(bench, corner)] = figures(folder)
    lines = [".. generated by doc/results.py from the run folders of " + run_name + "; do not edit by hand", ""]
    for title, rows in TABLES.items():
        lines += table(title, rows, runs)
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
