import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cal_windows  # noqa: E402


def log_text(trim, values):
    rows = "\n".join(f"{k}\t{k * 1e-12:.10e}\t{value:.10e}\t" for k, value in enumerate(values))
    return (f"mismatch_pct = 1.0\nIndex   time            net_after_na    \n{'-' * 80}\n{rows}\n"
            f"6\t3.2e-11\t\t\ntrim = {trim:.10e}\n")


def write_run(folder, vcal, sample, trim, values):
    run = folder / "spec" / "cal" / f"tt_vcal_{vcal}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text(trim, values))


def test_worst_difference_in_both_orders(tmp_path):
    write_run(tmp_path, "0.6", 1, 19, [100, 110, 120, 130, 140, 150])
    write_run(tmp_path, "1.1", 1, 19, [101, 110, 95, 130, 140, 152])
    write_run(tmp_path, "0.6", 2, 16, [0] * 6)
    write_run(tmp_path, "1.1", 2, 17, [0] * 6)
    pairs = cal_windows.compare(cal_windows.read_runs(tmp_path))
    assert [(sample, trim) for sample, trim, *_ in pairs] == [(1, 19)]
    assert pairs[0][4] == pytest.approx(25.0)
    swapped = cal_windows.compare(cal_windows.read_runs(tmp_path), low=1.1, high=0.6)
    assert swapped[0][4] == pytest.approx(25.0)


def test_sign_of_readings_kept(tmp_path):
    write_run(tmp_path, "0.6", 1, 3, [-10, 0, 0, 0, 0, 0])
    write_run(tmp_path, "1.1", 1, 3, [10, 0, 0, 0, 0, 0])
    assert cal_windows.compare(cal_windows.read_runs(tmp_path))[0][4] == pytest.approx(20.0)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError, match="no cal runs"):
        cal_windows.read_runs(tmp_path)
    run = tmp_path / "spec" / "cal" / "tt_vcal_0.6_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text(19, [1, 2, 3, 4, 5, 6]).replace("3.0000000000e+00", "lots"))
    with pytest.raises(ValueError, match="garbled"):
        cal_windows.read_runs(tmp_path)
    (run / "run.log").write_text("trim = 19\n")
    with pytest.raises(ValueError, match="no net_after_na"):
        cal_windows.read_runs(tmp_path)
    assert cal_windows.main([str(tmp_path / "nothing")]) == 1


def test_runs_with_another_parameter_in_the_name(tmp_path):
    for vcal, values in (("0.6", [5] * 6), ("1.1", [7] * 6)):
        run = tmp_path / "spec" / "cal" / f"tt_bypass_set_0.0_vcal_{vcal}_sample_1"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(12, values))
    pairs = cal_windows.compare(cal_windows.read_runs(tmp_path))
    assert pairs[0][1] == 12 and pairs[0][4] == pytest.approx(2.0)
