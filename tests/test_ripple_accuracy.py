import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ripple_accuracy  # noqa: E402

HEADER = "harmonic,freq_hz,model_code0_uv,tran_code0_uv,model_code31_uv,tran_code31_uv,model_trim_uv,tran_trim_uv\n"


def write_run(folder, row):
    table = folder / "spec" / "model" / "tt" / "ripple.csv"
    table.parent.mkdir(parents=True)
    table.write_text(HEADER + row)
    return folder


def test_difference_in_both_orders(tmp_path):
    normal = ripple_accuracy.read_ripple(write_run(tmp_path / "a", "1,12e6,5,10,3,4,1,0.9\n"))
    halved = ripple_accuracy.read_ripple(write_run(tmp_path / "b", "1,12e6,5,11,3,2,1,0.9\n"))
    assert normal == {"code0": 10.0, "code31": 4.0, "trim": 0.9}
    forward = ripple_accuracy.differences_db(normal, halved)
    backward = ripple_accuracy.differences_db(halved, normal)
    assert forward["code0"] == pytest.approx(20 * math.log10(1.1))
    assert forward["code31"] == pytest.approx(20 * math.log10(2))
    assert forward["trim"] == pytest.approx(0)
    assert backward == pytest.approx(forward)


def test_worst_code_sets_the_verdict(tmp_path, capsys):
    normal = write_run(tmp_path / "a", "1,12e6,5,10,3,4,1,0.9\n")
    assert ripple_accuracy.compare(normal, write_run(tmp_path / "b", "1,12e6,5,10,3,4,1,0.93\n")) == 0
    assert ripple_accuracy.compare(normal, write_run(tmp_path / "c", "1,12e6,5,10.8,3,4,1,0.9\n")) == 1
    assert "at code 0 (NOT within" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError, match="tran_code31_uv"):
        ripple_accuracy.read_ripple(write_run(tmp_path / "a", "1,12e6,5,10,3,lots,1,0.9\n"))
    with pytest.raises(ValueError, match="tran_trim_uv"):
        ripple_accuracy.read_ripple(write_run(tmp_path / "b", "1,12e6,5,10,3,4,1\n"))
    with pytest.raises(ValueError, match="expected one"):
        ripple_accuracy.read_ripple(tmp_path / "empty")


def test_missing_capacitance_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("filter_c1_pf = 120\n")
    with pytest.raises(ValueError, match="filter_c2_pf"):
        ripple_accuracy.filter_capacitance(log)
    log.write_text("filter_c1_pf = 120\nfilter_c2_pf = 8\n")
    assert ripple_accuracy.filter_capacitance(log) == pytest.approx((120e-12, 8e-12))
