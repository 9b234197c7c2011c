import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_layout  # noqa: E402
from vco_layout import NetlistError  # noqa: E402

NETLIST = """* two cells
.subckt other a b
C0 r1 b 5f
.ends other
.subckt vco vdd vss en vctrl clk
X0 r1 r5 p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
C0 r1 vss 1e-15
C1 r1 r2 0.5f
C2 r2 vss 1.5e-15
C3 r3 vss 2e-15
c4 r4 vdd
+ 2.0f
C5 r5 vss 2.2f
C6 ni vss 9f
.ends vco
"""


def test_known_answer():
    totals = vco_layout.node_capacitance(vco_layout.subcircuit(NETLIST, "vco"))
    printed = vco_layout.figures(totals)
    assert printed["r1_ff"] == pytest.approx(1.5)
    assert printed["r2_ff"] == pytest.approx(2.0)
    assert printed["r4_ff"] == pytest.approx(2.0)
    assert printed["wire_max_ff"] == pytest.approx(2.2)
    assert printed["spread_pct"] == pytest.approx(100 * 0.7 / 1.94)


def test_other_cells_are_not_counted():
    totals = vco_layout.node_capacitance(vco_layout.subcircuit(NETLIST, "vco"))
    assert totals["r1"] == pytest.approx(1.5e-15)


def test_missing_node_fails():
    text = NETLIST.replace("C3 r3 vss 2e-15\n", "")
    with pytest.raises(NetlistError, match="r3"):
        vco_layout.node_capacitance(vco_layout.subcircuit(text, "vco"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        vco_layout.subcircuit(NETLIST.replace(".subckt vco", ".subckt vco_old"), "vco")


def test_garbled_lines_fail():
    for bad in ("C3 r3 vss two", "C3 r3 vss", "C3 r3 vss -2f", "C3 r3 vss 2e-15x"):
        text = NETLIST.replace("C3 r3 vss 2e-15", bad)
        with pytest.raises(NetlistError):
            vco_layout.node_capacitance(vco_layout.subcircuit(text, "vco"))


def test_unterminated_cell_fails():
    with pytest.raises(NetlistError):
        vco_layout.subcircuit(NETLIST.replace(".ends vco", ""), "vco")


def run_bench(tmp_path, netlist):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        path = tmp_path / "cells.spice"
        path.write_text(netlist)
        env["SIGNOFF_NETLIST"] = str(path)
    script = Path(__file__).resolve().parents[1] / "benches" / "vco_layout.py"
    return subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)


def test_bench_prints_figures(tmp_path):
    result = run_bench(tmp_path, NETLIST)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["wire_max_ff"]) == pytest.approx(2.2)
    assert set(figures) >= {"r1_ff", "r5_ff", "spread_pct"}


def test_bench_without_netlist_fails(tmp_path):
    result = run_bench(tmp_path, None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_with_garbled_netlist_fails(tmp_path):
    result = run_bench(tmp_path, NETLIST.replace("C5 r5 vss 2.2f", "C5 r5 vss"))
    assert result.returncode != 0
    assert result.stdout == ""
