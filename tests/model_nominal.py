"""Made-up nominal model parameters from design numbers, for tests only."""
import math

UI = 125e-12
HEADER = [
    "Made-up nominal data for tests only: design numbers at tt, from no circuit run.",
    "Written by tests/model_nominal.py.",
]


def line_step(points=640, dt=UI / 16):
    """A main rise of about 1.5 UI to 0.15 V, then a slow tail to 0.18 V."""
    values = []
    for index in range(points):
        t = index * dt / UI
        fast = 0.0 if t < 0.3 else 1.0 if t > 1.8 else 0.5 * (1 - math.cos(math.pi * (t - 0.3) / 1.5))
        tail = 1 - math.exp(-max(t - 0.3, 0.0) / 10)
        values.append(0.15 * fast + 0.03 * tail)
    return values


def vco_table():
    grid = [0.15 + 0.025 * k for k in range(19)]
    freq = []
    for band in range(16):
        centre = 3.30e9 + 0.10e9 * band
        slope = 2.4e9 * centre / 4.0e9
        freq += [centre + slope * (v - 0.375) - 1.5e9 * (v - 0.375) ** 2 for v in grid]
    return grid, freq


def pump(per_decision_ui=1.5):
    late = []
    for track in (0, 1):
        for code in range(16):
            current = (44e-6 + 3.5e-6 * code) / (3.0 if track else 1.0)
            late.append(current * per_decision_ui * UI)
    return late, [-q for q in late], [0.0] * 32


def nominal_params():
    grid, freq = vco_table()
    late, early, none = pump()
    return {
        "ui_s": UI, "vdd_v": 0.7, "temp_c": 27.0,
        "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0,
        "line_delay_s": 180e-12, "line_step_dt_s": UI / 16, "line_step_v": line_step(),
        "ctle_offset_v": 3e-3, "ctle_cubic_per_v2": 0.5,
        "slicer_offset_v": 4e-3,
        "trim_threshold_v": [1.8e-3 * (index - 128) for index in range(256)],
        "clk_to_q_s": 25e-12,
        "pump_q_late_c": late, "pump_q_early_c": early, "pump_q_none_c": none,
        "pump_q_late_after_c": list(late), "pump_q_early_after_c": list(early),
        "pump_q_late_pre_c": list(late), "pump_q_early_pre_c": list(early),
        "loop_r_ohm": 1200.0, "loop_c1_f": 16e-12, "ctrl_cap_f": 15e-15,
        "loop_delay_s": 1.3 * UI, "preset_tau_s": 30e-9,
        "vco_ctrl_v": grid, "vco_freq_hz": freq,
        "vco_supply_slope": 1.0, "vco_temp_slope_per_c": -2e-4,
        "divider_delay_s": 31e-12,
        "dac_v": [0.2 + 0.35 * code / 255 for code in range(256)],
        "channel_loss_db": 8.0,
        "gear_latency_s": 787e-12,
    }


if __name__ == "__main__":
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from scripts import model_params

    model_params.write(sys.argv[1], nominal_params(), HEADER)
