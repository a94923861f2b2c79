"""Parameter file of the real-number model: one `name index value` line a value."""
import math
from pathlib import Path

# number of values a key holds, None for a table of any length
SIZES = {
    "ui_s": 1, "vdd_v": 1, "temp_c": 1, "res_scale": 1, "cap_scale": 1, "wire_scale": 1,
    "line_delay_s": 1, "line_step_dt_s": 1, "line_step_v": None, "ctle_offset_v": 1,
    "ctle_cubic_per_v2": 1, "slicer_offset_v": 1, "trim_threshold_v": 256, "clk_to_q_s": 1,
    "pump_q_late_c": 32, "pump_q_early_c": 32, "pump_q_none_c": 32,
    "pump_q_late_after_c": 32, "pump_q_early_after_c": 32,
    "pump_q_late_pre_c": 32, "pump_q_early_pre_c": 32,
    "loop_r_ohm": 1, "loop_c1_f": 1, "ctrl_cap_f": 1, "loop_delay_s": 1, "preset_tau_s": 1,
    "vco_ctrl_v": None, "vco_freq_hz": None, "vco_supply_slope": 1, "vco_temp_slope_per_c": 1,
    "divider_delay_s": 1, "dac_v": 256, "channel_loss_db": 1, "gear_latency_s": 1,
}

# the model's table sizes, which its arrays are declared with
LIMITS = {"line_step_v": 4096, "vco_ctrl_v": 64, "vco_freq_hz": 16 * 64}


class ParamsError(ValueError):
    pass


def _values(key, value):
    values = list(value) if isinstance(value, (list, tuple)) else [value]
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{key}: {error}") from error
    if not values:
        raise ParamsError(f"{key}: no values")
    if not all(math.isfinite(v) for v in values):
        raise ParamsError(f"{key}: values that are not finite")
    return values


def check(params):
    """Every key of the model once, with its size; the tables consistent with each other."""
    missing = sorted(set(SIZES) - set(params))
    if missing:
        raise ParamsError(f"missing {', '.join(missing)}")
    unknown = sorted(set(params) - set(SIZES))
    if unknown:
        raise ParamsError(f"unknown key {', '.join(unknown)}")
    table = {key: _values(key, params[key]) for key in SIZES}
    for key, size in SIZES.items():
        if size is not None and len(table[key]) != size:
            raise ParamsError(f"{key}: {len(table[key])} values, want {size}")
        if key in LIMITS and len(table[key]) > LIMITS[key]:
            raise ParamsError(f"{key}: {len(table[key])} values, the model holds {LIMITS[key]}")
    grid = table["vco_ctrl_v"]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ParamsError("vco_ctrl_v must rise, with at least two points")
    if len(table["vco_freq_hz"]) != 16 * len(grid):
        raise ParamsError(f"vco_freq_hz: {len(table['vco_freq_hz'])} values for {len(grid)} ctrl points")
    for key in ("ui_s", "line_step_dt_s", "loop_r_ohm", "loop_c1_f", "preset_tau_s", "loop_delay_s"):
        if table[key][0] <= 0:
            raise ParamsError(f"{key} must be positive")
    if table["gear_latency_s"][0] < 0:
        raise ParamsError("gear_latency_s must not be negative")
    return table


def write(path, params, comment_lines=()):
    table = check(params)
    lines = [f"# {line}".rstrip() for line in comment_lines]
    for key in SIZES:
        lines += [f"{key} {index} {value:.12e}" for index, value in enumerate(table[key])]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The file as a dict: floats for one-value keys, lists for tables."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError("want 'name index value'")
            name, index, value = fields[0], int(fields[1]), float(fields[2])
        except ValueError as error:
            raise ParamsError(f"{path}:{number}: {error}: {line!r}") from error
        if name not in SIZES:
            raise ParamsError(f"{path}:{number}: unknown key {name}")
        if index < 0 or index in found.setdefault(name, {}):
            raise ParamsError(f"{path}:{number}: {name} index {index} negative or repeated")
        found[name][index] = value
    params = {}
    for name, values in found.items():
        if sorted(values) != list(range(len(values))):
            raise ParamsError(f"{path}: {name} has gaps in its indices")
        ordered = [values[i] for i in range(len(values))]
        params[name] = ordered[0] if SIZES[name] == 1 else ordered
    check(params)
    return params
