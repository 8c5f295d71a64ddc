import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CELLS = """* two cells in the kit's order of pins
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""

NETLIST = r"""
module duty_gen(clk, rst_n, code, duty);
  input clk;
  input rst_n;
  input [1:0] code;
  output duty;
  wire \core.state ;
  sky130_fd_sc_hd__dfrtn_1 _1_ (.CLK_N(clk), .D(code[1]), .Q(\core.state ), .RESET_B(rst_n));
  sky130_fd_sc_hd__inv_1 _2_ (.A(\core.state ), .Y(duty));
endmodule
"""


def write_spice(tmp_path, netlist=NETLIST, cells=CELLS):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is needed to write the generator's SPICE and was not found on PATH")
    (tmp_path / "netlist.v").write_text(netlist)
    (tmp_path / "cells.spice").write_text(cells)
    output = tmp_path / "out.spice"
    environment = dict(os.environ, TMPDIR="/tmp", NETLIST=str(tmp_path / "netlist.v"),
                       CELLS_SPICE=str(tmp_path / "cells.spice"), SPICE=str(output), SUBCKT="gen_cells")
    result = subprocess.run(["yosys", "-q", "-c", str(ROOT / "logic/spice.tcl")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    lines = [line for line in output.read_text().splitlines()
             if line.strip() and not line.startswith("*")] if output.exists() else []
    return result.returncode, lines


def test_known_netlist(tmp_path):
    code, lines = write_spice(tmp_path)
    assert code == 0
    assert lines[0] == ".SUBCKT gen_cells clk rst_n code.0 code.1 duty vdd vss"
    assert sorted(line.split(maxsplit=1)[1] for line in lines[1:3]) == [
        "clk code.1 rst_n vss vss vdd vdd core.state sky130_fd_sc_hd__dfrtn_1",
        "core.state vss vss vdd vdd duty sky130_fd_sc_hd__inv_1",
    ]
    assert lines[3] == ".ENDS gen_cells"


def test_cell_missing_from_the_kit_fails(tmp_path):
    code, _ = write_spice(tmp_path, netlist=NETLIST.replace("inv_1 _2_", "inv_9 _2_"))
    assert code != 0


def test_cells_without_subcircuits_fail(tmp_path):
    code, _ = write_spice(tmp_path, cells="* nothing here\n")
    assert code != 0


def test_garbled_netlist_fails(tmp_path):
    code, _ = write_spice(tmp_path, netlist=NETLIST.replace("endmodule", ""))
    assert code != 0


def test_generator_matches_the_kit_and_the_power_bench(tmp_path):
    if not KIT_CELLS.exists():
        pytest.fail(f"the kit's cell library is missing at {KIT_CELLS}")
    netlist = tmp_path / "duty_gen_synth.v"
    environment = dict(os.environ, TMPDIR="/tmp", NETLIST=str(netlist),
                       LIBERTY=str(KIT_CELLS.parents[1] / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    subprocess.run(["yosys", "-q", "-c", "logic/synth.tcl"], cwd=ROOT, env=environment,
                   check=True, capture_output=True, text=True, timeout=300)
    code, lines = write_spice(tmp_path, netlist=netlist.read_text(), cells=KIT_CELLS.read_text())
    assert code == 0
    assert lines[0] == ".SUBCKT gen_cells clk rst_n code.0 code.1 code.2 code.3 duty vdd vss"
    flops = [line.split() for line in lines if line.endswith("sky130_fd_sc_hd__dfrtn_1")]
    assert flops and all(fields[4:8] == ["vss", "vss", "vdd", "vdd"] for fields in flops)
    assert not any("_NC" in line for line in lines if "dfrtp" in line or "dfrtn" in line)
