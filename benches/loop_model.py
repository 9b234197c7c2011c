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
from block_runs import (ANALYSIS_SECONDS, F_REF, HARMONICS, BenchError,  # noqa: E402
                        cpu_seconds, environment, loop_for, loop_runs, margin_figures, print_figures,
                        pump_for)
from noise_runs import jitter_figures  # noqa: E402
from ripple_runs import balanced_ripple  # noqa: E402


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    vco, pumps, pairs, built = loop_runs(env)
    trim = pumps["trim"]

    loop_parameters = loop_for(vco, pumps, built)
    margin = margin_figures(vco, pumps, pairs, built)

    # MODEL AT THE TRIM CODE AND THE END CODES
    locked_mismatch = loop.interpolate_mismatch(pumps["curve_v"], pumps["curve_a"], vco["v96"])
    calibrated = pump_for(trim, pumps, pairs, locked_mismatch)
    ripple_cal = loop.ripple(calibrated, loop_parameters, HARMONICS)
    spur = loop.spur_dbc(vco["kvco"], abs(ripple_cal[0]), F_REF)

    labels = {"code0": 0, "code31": 31, "trim": trim}
    models = {code: pump_for(code, pumps, pairs) for code in (0, 31)}
    models.setdefault(trim, calibrated)
    model_ripple = {label: loop.ripple(models[labels[label]], loop_parameters, HARMONICS)
                    for label in ("code0", "code31")}
    model_ripple["trim"] = ripple_cal

    # JITTER AND PHASE NOISE, AN ESTIMATE FROM .NOISE
    jitter = jitter_figures(env, vco, loop_parameters)

    # TRANSISTOR RIPPLE, EACH CODE BALANCED BY ITS OWN OFFSET
    runs = balanced_ripple(env, vco["v96"], models, built)
    history = {label: runs[code] for label, code in labels.items()}
    tran_ripple = {label: runs[code][-1]["corrected"] for label, code in labels.items()}

    error = loop.error_db(abs(model_ripple["code0"][0]), abs(tran_ripple["code0"][0]))
    difference_error = loop.error_db(abs(model_ripple["code0"][0] - model_ripple["code31"][0]),
                                     abs(tran_ripple["code0"][0] - tran_ripple["code31"][0]))
    spur_tran = loop.spur_dbc(vco["kvco"], abs(tran_ripple["trim"][0]), F_REF)
    worst_label, worst_correction = loop.worst({label: history[label][-1]["correction_db"] for label in labels})

    # FILES FOR THE DATASHEET
    folder = env["dir"]
    with open(folder / "ripple.csv", "w") as table:
        table.write("harmonic,freq_hz," + ",".join(f"model_{label}_uv,tran_{label}_uv" for label in labels) + "\n")
        for index, k in enumerate(HARMONICS):
            values = ",".join(f"{abs(model_ripple[label][index]) * 1e6:.4f},{abs(tran_ripple[label][index]) * 1e6:.4f}"
                              for label in labels)
            table.write(f"{k},{k * F_REF:.6g},{values}\n")
    with open(folder / "phase_noise.csv", "w") as table:
        table.write("offset_hz,dbc_per_hz\n")
        for offset_hz, value in zip(jitter["offset_hz"], jitter["dbc_per_hz"]):
            table.write(f"{offset_hz:.6g},{value:.3f}\n")
    freq_hz = np.logspace(3, math.log10(0.49 * F_REF), 200)
    gain = loop.loop_gain_sampled(freq_hz, margin["loop"])
    with open(folder / "loop_gain.csv", "w") as table:
        table.write("freq_hz,mag_db,phase_deg\n")
        for f, value in zip(freq_hz, gain):
            table.write(f"{f:.6g},{20 * math.log10(abs(value)):.3f},{math.degrees(np.angle(value)):.3f}\n")

    # FIGURES
    printed = {
        "spur_dbc": spur,
        "spur_tran_dbc": spur_tran,
        "spur_error_db": abs(spur - spur_tran),
        "ripple_uv": abs(ripple_cal[0]) * 1e6,
        "pm_deg": margin["printed"]["pm_deg"],
        **jitter["figures"],
        "ripple_error_db": error,
        "ripple_difference_error_db": difference_error,
        "residual_correction_db": worst_correction,
        **margin["printed"],
        "mismatch_locked_na": locked_mismatch * 1e9,
        "mismatch_code0_na": pumps["mismatch"][0] * 1e9,
        "mismatch_code31_na": pumps["mismatch"][31] * 1e9,
        "qswitch_fc": calibrated["q_switch"] * 1e15,
        "reset_ps": pairs[trim]["reset"] * 1e12,
        "advance_end_up_ps": calibrated["advance_end_up"] * 1e12,
        "advance_end_down_ps": calibrated["advance_end_down"] * 1e12,
        "stage_slew_v_per_ns": vco["slew"] / 1e9,
    }
    for label, code in labels.items():
        for number, run in enumerate(history[label], start=1):
            printed[f"{label}_run{number}_offset_ps"] = run["offset"] * 1e12
            printed[f"{label}_run{number}_charge_fc"] = run["charge"] * 1e15
            printed[f"{label}_run{number}_charge_se_fc"] = run["spread"] * 1e15
            printed[f"{label}_run{number}_raw_uv"] = abs(run["raw"][0]) * 1e6
            printed[f"{label}_run{number}_correction_db"] = run["correction_db"]
        printed[f"{label}_runs"] = len(history[label])
        printed[f"{label}_model_offset_ps"] = loop.balancing_offset(models[code]) * 1e12
        printed[f"{label}_balancing_offset_ps"] = history[label][-1]["offset"] * 1e12
        printed[f"{label}_correction_db"] = history[label][-1]["correction_db"]
        printed[f"model_{label}_uv"] = abs(model_ripple[label][0]) * 1e6
        printed[f"tran_{label}_uv"] = abs(tran_ripple[label][0]) * 1e6
    printed.update({
        "model_difference_uv": abs(model_ripple["code0"][0] - model_ripple["code31"][0]) * 1e6,
        "tran_difference_uv": abs(tran_ripple["code0"][0] - tran_ripple["code31"][0]) * 1e6,
        **{f"{name}_run_s": seconds for name, seconds in ANALYSIS_SECONDS.items()},
        "ngspice_s": sum(ANALYSIS_SECONDS.values()),
        "cpu_s": cpu_seconds(),
    })
    print(f"# residual correction worst at {worst_label}")
    print_figures(printed, "model")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ModelInputError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
