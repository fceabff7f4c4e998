# ==============================================================================
# test_layout.py -- finger merging of the extracted band
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
MERGE  = ROOT / "layout" / "merge_fingers.tcl"
CASE   = ROOT / "tests" / "cases" / "fingers.spice"


def merge(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run(["tclsh", str(MERGE), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[:6], dict(re.findall(r"(\w+)=(\S+)", line))


def test_parallel_fingers_become_one_device(tmp_path):
    result, target = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    nodes, values = device(text, "X0")
    assert nodes == ["X0", "A", "G", "B", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert int(values["nf"]) == 3
    assert float(values["w"]) == pytest.approx(22.5)

    # the reversed finger brings its drain area to the source side
    assert float(values["ad"]) == pytest.approx(3.0)
    assert float(values["as"]) == pytest.approx(6.0)
    assert float(values["pd"]) == pytest.approx(12.0)
    assert not re.search(r"^X1 ", text, re.MULTILINE)


def test_other_sizes_and_elements_are_kept(tmp_path):
    result, target = merge(CASE, tmp_path)
    text = target.read_text()
    _, short = device(text, "X3")
    assert int(short["nf"]) == 1 and float(short["ad"]) == pytest.approx(1500.0)
    assert "X4 G B sky130_fd_pr__cap_mim_m3_1" in text
    assert "C0 A VDD 1.5e-15" in text
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("garbled", [
    "X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=two ps=6 w=7.5 l=10.6\n.ends\n",
    "X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=7.5 q=10.6\n.ends\n",
    "* no device and no end\n",
])
def test_garbled_netlist_fails(tmp_path, garbled):
    source = tmp_path / "garbled.spice"
    source.write_text(garbled)
    result, _ = merge(source, tmp_path)
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result, _ = merge(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
