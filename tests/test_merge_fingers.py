import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

HEAD = ".subckt core vdd vss a b g\n"
TAIL = "C0 a vss 1.5f\n.ends core\n"
PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields[6:])}


def test_parallel_fingers_become_one_device():
    text = HEAD + "".join(
        f"X{n} a g vdd vdd {PMOS} ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=2\n" for n in range(3)) + TAIL
    merged = devices(merge_fingers.merge(text))
    assert len(merged) == 1
    assert sizes(merged[0]) == pytest.approx({"w": 3, "ad": 0.87, "as": 0.9, "pd": 7.74, "ps": 7.8, "l": 2, "nf": 3})


def test_swapped_drain_and_source_still_merge():
    text = HEAD + (f"X1 a g b vss {NMOS} ad=1 pd=4 as=2 ps=5 w=8 l=2\n"
                   f"X2 b g a vss {NMOS} ad=3 pd=6 as=4 ps=7 w=8 l=2\n") + TAIL
    merged = devices(merge_fingers.merge(text))
    assert len(merged) == 1
    fields = merged[0]
    # the drain of the merged device is a, so X2's source side becomes its drain side
    assert fields[1:5] == ["a", "g", "b", "vss"]
    assert sizes(fields) == pytest.approx({"w": 16, "ad": 5, "as": 5, "pd": 11, "ps": 11, "l": 2, "nf": 2})


def test_other_nets_or_lengths_stay_apart():
    text = HEAD + (f"X1 a g vdd vdd {PMOS} w=1 l=2\n"
                   f"X2 b g vdd vdd {PMOS} w=1 l=2\n"
                   f"X3 a g vdd vdd {PMOS} w=1 l=1\n"
                   f"X4 a vdd vdd vdd {PMOS} w=1 l=2\n") + TAIL
    assert len(devices(merge_fingers.merge(text))) == 4


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    text = HEAD + (f"X1 vdd vdd vdd vdd {PMOS} ad=138.8 pd=1.2k as=0 ps=0 w=1 l=2\n"
                   "X2 a vss sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36\n") + TAIL
    merged = merge_fingers.merge(text)
    assert "X1 " not in merged
    assert "X2 a vss sky130_fd_pr__cap_mim_m3_1" in merged
    assert "C0 a vss 1.5f" in merged and merged.rstrip().endswith(".ends core")


def test_continuation_lines_and_suffixes():
    text = HEAD + f"X1 a g vdd vdd {PMOS} ad=0.29 pd=2.58\n+ as=1.2k ps=3 w=1 l=2\n" + TAIL
    assert sizes(devices(merge_fingers.merge(text))[0])["as"] == pytest.approx(1200)


@pytest.mark.parametrize("body", [
    f"X1 a g vdd vdd {PMOS} w=one l=2\n",
    f"X1 a g vdd vdd {PMOS} l=2\n",
    f"X1 a g vdd vdd {PMOS} w=1 l=2 nf=2\n",
    f"X1 a g vdd vdd {PMOS} w=1 l=2 stray\n",
])
def test_garbled_device_fails(body):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + body + TAIL)


def test_missing_or_empty_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
