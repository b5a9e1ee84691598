import subprocess
import sys

import pytest

from conftest import CASES

CASE = CASES / "extracted"


def merge(tmp_path, layout=CASE / "layout.spice"):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, "-m", "elba.extracted_netlist", str(layout),
                             str(CASE / "schematic.spice"), "pair2", str(output)],
                            capture_output=True, text=True)
    return result, output


def devices(path):
    lines = [line.split() for line in open(path) if line.startswith("X")]
    return {words[0]: words for words in lines}


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_merge_under_schematic_names(tmp_path):
    result, output = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(output)
    assert set(merged) == {"XM1", "XM2", "XMT", "XDUMMY1"}
    m1 = values(merged["XM1"])
    assert (m1["m"], m1["mult"], m1["w"], m1["l"]) == ("2", "2", "13.5", "3")


def test_swapped_finger_keeps_its_areas_on_the_right_side(tmp_path):
    _, output = merge(tmp_path)
    m1 = values(devices(output)["XM1"])
    # X1's drain is tail, so its as (1k) belongs with X0's ad on node x1
    assert float(m1["ad"]) == pytest.approx((4 + 1000) / 2)
    assert float(m1["as"]) == pytest.approx((3 + 2) / 2)
    assert float(m1["ps"]) == pytest.approx((27 + 26) / 2)


def test_capacitors_pass_through(tmp_path):
    _, output = merge(tmp_path)
    assert "C0 x1 VSS 1.5e-15" in open(output).read()


def test_device_with_no_schematic_match_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASE / "layout.spice").read_text().replace("X4 tail VSS VSS", "X4 tail INP VSS"))
    result, _ = merge(tmp_path, broken)
    assert result.returncode != 0
    assert "no schematic device" in result.stderr
