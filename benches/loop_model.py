#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
import measure  # noqa: E402
from block_runs import (ANALYSIS_SECONDS, DIVIDE, F_REF, HARMONICS, STAGES, BenchError,  # noqa: E402
                        cpu_seconds, environment, filter_run, pulse_pair_run, pump_dc_run, pump_for,
                        vco_run)
from noise_runs import noise_run  # noqa: E402
from ripple_runs import locked_ripple, ripple_run  # noqa: E402


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    vco = vco_run(env)
    pumps = pump_dc_run(env, vco["v96"])
    pairs = pulse_pair_run(env, vco["v96"], pumps["trim"])
    noise = noise_run(env, vco["v96"])
    built = filter_run(env)

    loop_parameters = {"icp": pumps["icp"], "kvco": vco["kvco"], "n": DIVIDE, "f_ref": F_REF,
                       "r": built["r"], "c1": built["c1"], "c2": built["c2"]}
    crossover_hz, pm_deg = loop.phase_margin(loop_parameters)

    # spur at the calibrated code, mismatch at lock from the curve
    locked_mismatch = loop.interpolate_mismatch(pumps["curve_v"], pumps["curve_a"], vco["v96"])
    calibrated = pump_for(pumps["trim"], pumps, pairs, locked_mismatch)
    ripple_cal = loop.ripple(calibrated, loop_parameters, HARMONICS)
    spur = loop.spur_dbc(vco["kvco"], abs(ripple_cal[0]), F_REF)

    ends = {code: pump_for(code, pumps, pairs) for code in (0, 31)}
    offsets = {code: loop.balancing_offset(pump) for code, pump in ends.items()}
    model_ripple = {code: loop.ripple(pump, loop_parameters, HARMONICS) for code, pump in ends.items()}

    # jitter and phase noise, an estimate from .noise
    ring_jitter = loop.ring_period_jitter(noise["stage_noise_v2"], vco["slew"], STAGES)
    f_out = DIVIDE * F_REF
    jitter, control_jitter = loop.jitter_estimate(ring_jitter, noise["control_freq"],
                                                  noise["control_noise_v2"], loop_parameters, f_out)

    runs = ripple_run(env, vco["v96"], offsets)
    tran_ripple, residuals, raw_ripple = {}, {}, {}
    for code, (phasors, slope) in runs.items():
        direction = "up" if offsets[code] >= 0 else "down"
        landing = max(offsets[code], 0.0) + ends[code][f"lead_end_{direction}"]
        tran_ripple[code], residuals[code] = locked_ripple(phasors, slope, landing, built)
        raw_ripple[code] = phasors

    error = loop.error_db(abs(model_ripple[0][0]), abs(tran_ripple[0][0]))
    difference_error = loop.error_db(abs(model_ripple[0][0] - model_ripple[31][0]),
                                     abs(tran_ripple[0][0] - tran_ripple[31][0]))

    # FILES FOR THE DATASHEET
    folder = env["dir"]
    with open(folder / "ripple.csv", "w") as table:
        table.write("harmonic,freq_hz,model_code0_uv,tran_code0_uv,model_code31_uv,tran_code31_uv\n")
        for index, k in enumerate(HARMONICS):
            table.write(f"{k},{k * F_REF:.6g},{abs(model_ripple[0][index]) * 1e6:.4f},"
                        f"{abs(tran_ripple[0][index]) * 1e6:.4f},{abs(model_ripple[31][index]) * 1e6:.4f},"
                        f"{abs(tran_ripple[31][index]) * 1e6:.4f}\n")
    offsets_hz = np.logspace(4, 8, 81)
    s_phi, _, _ = loop.phase_noise(offsets_hz, f_out, ring_jitter, noise["control_freq"],
                                   noise["control_noise_v2"], loop_parameters)
    with open(folder / "phase_noise.csv", "w") as table:
        table.write("offset_hz,dbc_per_hz\n")
        for offset_hz, value in zip(offsets_hz, s_phi):
            table.write(f"{offset_hz:.6g},{10 * math.log10(value / 2):.3f}\n")
    freq_hz = np.logspace(3, math.log10(0.49 * F_REF), 200)
    gain = loop.loop_gain_sampled(freq_hz, loop_parameters)
    with open(folder / "loop_gain.csv", "w") as table:
        table.write("freq_hz,mag_db,phase_deg\n")
        for f, value in zip(freq_hz, gain):
            table.write(f"{f:.6g},{20 * math.log10(abs(value)):.3f},{math.degrees(np.angle(value)):.3f}\n")

    # FIGURES
    printed = {
        "spur_dbc": spur,
        "ripple_uv": abs(ripple_cal[0]) * 1e6,
        "pm_deg": pm_deg,
        "crossover_khz": crossover_hz / 1e3,
        "jitter_ps": jitter * 1e12,
        "jitter_ring_ps": ring_jitter * 1e12,
        "jitter_control_ps": control_jitter * 1e12,
        "ripple_error_db": error,
        "ripple_difference_error_db": difference_error,
        "icp_ua": pumps["icp"] * 1e6,
        "kvco_mhz_per_v": vco["kvco"] / 1e6,
        "v96_v": vco["v96"],
        "trim": pumps["trim"],
        "mismatch_locked_na": locked_mismatch * 1e9,
        "mismatch_code0_na": pumps["mismatch"][0] * 1e9,
        "mismatch_code31_na": pumps["mismatch"][31] * 1e9,
        "qswitch_fc": calibrated["q_switch"] * 1e15,
        "reset_ps": pairs[pumps["trim"]]["reset"] * 1e12,
        "lead_gain_up_ua": calibrated["lead_gain_up"] * 1e6,
        "lead_gain_down_ua": calibrated["lead_gain_down"] * 1e6,
        "lead_end_up_ps": calibrated["lead_end_up"] * 1e12,
        "lead_end_down_ps": calibrated["lead_end_down"] * 1e12,
        "offset_code0_ps": offsets[0] * 1e12,
        "offset_code31_ps": offsets[31] * 1e12,
        "filter_r_kohm": built["r"] / 1e3,
        "filter_c1_pf": built["c1"] * 1e12,
        "filter_c2_pf": built["c2"] * 1e12,
        "stage_noise_mv": math.sqrt(noise["stage_noise_v2"]) * 1e3,
        "stage_slew_v_per_ns": vco["slew"] / 1e9,
        "model_code0_uv": abs(model_ripple[0][0]) * 1e6,
        "tran_code0_uv": abs(tran_ripple[0][0]) * 1e6,
        "model_code31_uv": abs(model_ripple[31][0]) * 1e6,
        "tran_code31_uv": abs(tran_ripple[31][0]) * 1e6,
        "tran_raw_code0_uv": abs(raw_ripple[0][0]) * 1e6,
        "tran_raw_code31_uv": abs(raw_ripple[31][0]) * 1e6,
        "residual_code0_fc": residuals[0] * 1e15,
        "residual_code31_fc": residuals[31] * 1e15,
        "model_difference_uv": abs(model_ripple[0][0] - model_ripple[31][0]) * 1e6,
        "tran_difference_uv": abs(tran_ripple[0][0] - tran_ripple[31][0]) * 1e6,
        "ngspice_s": sum(ANALYSIS_SECONDS.values()),
        "ripple_run_s": ANALYSIS_SECONDS["ripple"],
        "cpu_s": cpu_seconds(),
    }
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"model bench: {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ModelInputError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
