import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_time  # noqa: E402

LINE = "Total analysis time (seconds) = {}\n"


def make_run(folder, bench, run, text, name="run.log"):
    log = folder / "spec" / bench / run / name
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sums_and_longest_by_bench(tmp_path, capsys):
    make_run(tmp_path, "cal", "tt_1", "start\n" + LINE.format(20.5))
    make_run(tmp_path, "cal", "tt_2", LINE.format(1.0) + LINE.format(30.0))
    make_run(tmp_path, "pll", "tt", LINE.format(900))
    assert cpu_time.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "cpu: bench cal: 2 runs, 50 s in all, longest 30 s" in out
    assert "cpu: bench pll: 1 runs, 900 s in all, longest 900 s" in out
    assert "cpu: all benches: 950 s" in out
    assert "budget 40 s a run" in out
    assert "margin, charge, drift" not in out


def test_simulated_time_beside_the_cpu(tmp_path, capsys):
    make_run(tmp_path, "pll", "tt", "sim_us = 1.2730000000e+01\n" + LINE.format(2000))
    make_run(tmp_path, "charge", "tt", "cpu_s = 400\n", "command.log")
    make_run(tmp_path, "margin", "tt", "cpu_s = 700\n", "command.log")
    assert cpu_time.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "cpu: bench pll, tt: 2000 s for 12.73 us simulated" in out
    assert "cpu: margin, charge, drift: 1100 s in all, budget 1000 s" in out
    assert "cpu: all benches: 3100 s (52 CPU-minutes, budget 210)" in out


def test_log_without_analysis_time_is_named_and_fails(tmp_path, capsys):
    make_run(tmp_path, "cal", "tt_1", LINE.format(20))
    make_run(tmp_path, "pll", "ss_cold", "Timestep too small\n")
    assert cpu_time.main(tmp_path) == 1
    assert "pll/ss_cold/run.log has no CPU time" in capsys.readouterr().err


def test_missing_or_empty_folder_fails(tmp_path):
    assert cpu_time.main(tmp_path / "absent") == 1
    assert cpu_time.main(tmp_path) == 1


def test_command_bench_reads_its_last_cpu_line(tmp_path, capsys):
    make_run(tmp_path, "flow", "tt", "cpu_s = 5.0\nslack_slow_ns = 0.7\ncpu_s = 170.5\n", "command.log")
    make_run(tmp_path, "pll", "tt", LINE.format(900))
    assert cpu_time.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "cpu: bench flow: 1 runs, 170 s in all, longest 170 s" in out
    assert "cpu: all benches: 1070 s" in out


def test_command_bench_without_cpu_line_fails(tmp_path, capsys):
    make_run(tmp_path, "logic", "tt", "failures = 0\ncpu_s = soon\n", "command.log")
    assert cpu_time.main(tmp_path) == 1
    assert "logic/tt/command.log has no CPU time" in capsys.readouterr().err
