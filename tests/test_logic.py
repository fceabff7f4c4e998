# ==============================================================================
# test_logic.py -- the sequencer maps onto sky130_fd_sc_hd
# ==============================================================================

import os
import re
import shutil
import subprocess

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_sequencer_synthesises_to_standard_cells(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert os.path.exists(LIBERTY), f"{LIBERTY} is missing"
    netlist = tmp_path / "godet_cal.v"
    script = (f"read_liberty -lib {LIBERTY}; read_slang {ROOT}/rtl/godet_cal.sv; "
              f"synth -top godet_cal -flatten; dfflibmap -liberty {LIBERTY}; "
              f"abc -liberty {LIBERTY}; opt_clean; check -assert; write_verilog -noattr {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            timeout=300, env=os.environ | {"TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout + result.stderr
    text = netlist.read_text()
    cells = re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.MULTILINE)
    library = [cell for cell in cells if cell.startswith("sky130_fd_sc_hd__")]
    assert library, "no standard cell in the netlist"
    assert not [cell for cell in cells if cell.startswith("\\$") or cell.startswith("$")]
    assert not [cell for cell in library if "dlx" in cell or "dlrt" in cell], "latch inferred"
    flops = [cell for cell in library if re.search(r"__(dfrtp|dfrtn|dfstp|dfxtp|dfbbp|dfbbn|edfxtp)", cell)]
    assert len(flops) >= 40
