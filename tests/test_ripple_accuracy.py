import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ripple_accuracy  # noqa: E402

HEADER = "harmonic,freq_hz,model_code0_uv,tran_code0_uv,model_code31_uv,tran_code31_uv\n"


def write_run(folder, row):
    table = folder / "spec" / "model" / "tt" / "ripple.csv"
    table.parent.mkdir(parents=True)
    table.write_text(HEADER + row)
    return folder


def test_difference_in_both_orders(tmp_path):
    normal = ripple_accuracy.read_ripple(write_run(tmp_path / "a", "1,12e6,5,10,3,4\n"))
    halved = ripple_accuracy.read_ripple(write_run(tmp_path / "b", "1,12e6,5,11,3,2\n"))
    assert normal == {0: 10.0, 31: 4.0}
    forward = ripple_accuracy.differences_db(normal, halved)
    backward = ripple_accuracy.differences_db(halved, normal)
    assert forward[0] == pytest.approx(20 * math.log10(1.1))
    assert forward[31] == pytest.approx(20 * math.log10(2))
    assert backward == pytest.approx(forward)


def test_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError, match="tran_code31_uv"):
        ripple_accuracy.read_ripple(write_run(tmp_path / "a", "1,12e6,5,10,3,lots\n"))
    with pytest.raises(ValueError, match="expected one"):
        ripple_accuracy.read_ripple(tmp_path / "empty")
