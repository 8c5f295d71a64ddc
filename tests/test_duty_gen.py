import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "duty_gen.sv", ROOT / "rtl" / "duty_gen_tb.sv"]
HD = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is needed for the duty generator testbench and was not found on PATH")
    return path


def run_bench(tmp_path, sources, options=()):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "duty_gen_tb.vvp"
    subprocess.run([iverilog, "-g2012", *options, "-o", str(image), "-s", "duty_gen_tb", *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    return result.stdout


def summary(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, "testbench printed no summary line:\n" + output[-2000:]
    return int(match.group(1)), int(match.group(2))


def test_every_level_and_code(tmp_path):
    output = run_bench(tmp_path, SOURCES)
    passed, failed = summary(output)
    assert failed == 0, output[-4000:]
    assert passed >= 65 + 16
    assert "unknown outputs after reset: 0" in output


@pytest.mark.parametrize("right, wrong_text", [
    ("code_level = 7'd27;", "code_level = 7'd26;"),     # a wrong table entry
    ("toggle ^ period_start", "1'b1"),                  # a missing period toggle
])
def test_bench_catches_a_slip(tmp_path, right, wrong_text):
    source = SOURCES[0].read_text()
    wrong = source.replace(right, wrong_text)
    assert wrong != source
    copy = tmp_path / "duty_gen.sv"
    copy.write_text(wrong)
    _, failed = summary(run_bench(tmp_path, [copy, SOURCES[1]]))
    assert failed > 0


def test_gate_level_netlist(tmp_path):
    netlist = tmp_path / "duty_gen_synth.v"
    environment = dict(os.environ, TMPDIR="/tmp", NETLIST=str(netlist),
                       LIBERTY=str(HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    subprocess.run([tool("yosys"), "-q", "-c", "logic/synth.tcl"], cwd=ROOT, env=environment,
                   check=True, capture_output=True, text=True, timeout=300)
    models = [HD / "verilog" / "primitives.v", HD / "verilog" / "sky130_fd_sc_hd.v"]
    options = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    output = run_bench(tmp_path, [*models, netlist, SOURCES[1]], options)
    passed, failed = summary(output)
    assert failed == 0, output[-4000:]
    assert passed >= 16
