import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from saltune.logic import (BenchError, gate_include, gate_registers, parse_bench, parse_reset, parse_route,
                           parse_sta, rtl_include, rtl_registers)

ROOT = Path(__file__).resolve().parents[1]

# SELF-CHECKING BENCH

BENCH_OUTPUT = """ERROR gen level 9 period 3: 4 half slots twice in a row
FAIL code 3 (level 9) (1 faults)
FAIL levels rise with the code (2 faults)
unknown outputs after reset: 0
80 passed, 2 failed
failures = 2
"""


def test_bench_names_each_failure():
    passed, names = parse_bench(BENCH_OUTPUT)
    assert passed == 80
    assert names == ["code 3 (level 9)", "levels rise with the code"]


@pytest.mark.parametrize("change", [
    ("80 passed, 2 failed\n", ""),
    ("failures = 2\n", ""),
    ("failures = 2", "failures = 1"),
    ("FAIL levels rise with the code (2 faults)\n", ""),
    ("80 passed, 2 failed", "0 passed, 0 failed"),
])
def test_bench_garbled_output_fails(change):
    text = BENCH_OUTPUT.replace(*change)
    if "0 passed, 0 failed" in text:
        text = text.replace("failures = 2", "failures = 0").replace("FAIL ", "note ")
    with pytest.raises(BenchError):
        parse_bench(text)


# REGISTER LISTS

RTL_JSON = {"modules": {"duty_gen": {
    "cells": {
        "$driver$core.count": {"type": "$aldff", "connections": {"Q": [7, 8]}},
        "$driver$core.toggle": {"type": "$adff", "connections": {"Q": [9]}},
        "$12": {"type": "$xor", "connections": {"Y": [10]}},
    },
    "netnames": {
        "core.count": {"bits": [7, 8], "offset": 2, "hide_name": 0},
        "core.count_copy": {"bits": [7, 8], "hide_name": 0},
        "$auto$9": {"bits": [9], "hide_name": 1},
        "core.toggle": {"bits": [9], "hide_name": 0},
        "core.flip": {"bits": [10], "hide_name": 0},
    },
}}}


def test_rtl_registers_by_name_and_bit():
    names = rtl_registers(RTL_JSON)
    assert names == ["core.count[2]", "core.count[3]", "core.toggle"]
    include = rtl_include(names)
    assert "localparam int REGISTERS = 3;" in include
    assert "unknown_registers[1] = $isunknown(dut.core.count[3]);" in include
    assert '"core.toggle"' in include


def test_rtl_register_without_a_name_fails():
    design = {"modules": {"top": {"cells": RTL_JSON["modules"]["duty_gen"]["cells"],
                                  "netnames": {"core.count": {"bits": [7, 8], "hide_name": 0}}}}}
    with pytest.raises(BenchError, match="no name"):
        rtl_registers(design)


def test_rtl_without_registers_fails():
    design = {"modules": {"top": {"cells": {"$1": {"type": "$xor", "connections": {}}}, "netnames": {}}}}
    with pytest.raises(BenchError, match="no register"):
        rtl_registers(design)


GATES_JSON = {"modules": {"duty_gen": {
    "cells": {
        "_142_": {"type": "sky130_fd_sc_hd__dfrtn_1",
                  "connections": {"CLK_N": [2], "D": [5], "Q": [6], "RESET_B": [3]}},
        "slot_reg[1]": {"type": "sky130_fd_sc_hd__dfrbp_1",
                        "connections": {"CLK": [2], "D": [5], "Q": [], "Q_N": [8], "RESET_B": [3]}},
        "_7_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [6], "Y": [5]}},
    },
    "netnames": {
        "clk": {"bits": [2], "hide_name": 0},
        "core.fall_half": {"bits": [6], "hide_name": 0},
        "slot": {"bits": [7, 8], "hide_name": 0},
    },
}}}


def test_gate_registers_from_the_netlist():
    registers = gate_registers(GATES_JSON)
    assert registers == [("_142_", "Q", "core.fall_half"), ("slot_reg[1]", "Q_N", "slot[1]")]
    include = gate_include(registers)
    assert "$isunknown(dut._142_.Q)" in include
    assert "$isunknown(dut.\\slot_reg[1] .Q_N)" in include
    assert '"_142_.Q (core.fall_half)"' in include


def test_gate_netlist_without_registers_fails():
    module = GATES_JSON["modules"]["duty_gen"]
    design = {"modules": {"duty_gen": {"cells": {"_7_": module["cells"]["_7_"]}, "netnames": module["netnames"]}}}
    with pytest.raises(BenchError, match="no register"):
        gate_registers(design)


def test_gate_register_without_output_fails():
    module = GATES_JSON["modules"]["duty_gen"]
    cells = dict(module["cells"], _142_={"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"CLK_N": [2]}})
    with pytest.raises(BenchError, match="no state output"):
        gate_registers({"modules": {"duty_gen": {"cells": cells, "netnames": module["netnames"]}}})


def test_two_modules_fail():
    design = {"modules": {"a": GATES_JSON["modules"]["duty_gen"], "b": GATES_JSON["modules"]["duty_gen"]}}
    with pytest.raises(BenchError, match="found 2"):
        gate_registers(design)


# RESET BENCH

RESET_OUTPUT = """unknown at the start: 15 of 15
unknown after reset: core.odd_want
checked 15 signals at 194 times
unknown_outputs = 1
"""


def test_reset_names_unknown_signals():
    assert parse_reset(RESET_OUTPUT, 14) == ["core.odd_want"]


@pytest.mark.parametrize("change, message", [
    (("15 of 15", "14 of 15"), "void"),
    (("unknown after reset: core.odd_want\n", ""), "names 0"),
    (("unknown_outputs = 1\n", ""), "summary"),
])
def test_reset_garbled_output_fails(change, message):
    with pytest.raises(BenchError, match=message):
        parse_reset(RESET_OUTPUT.replace(*change), 14)


def test_reset_register_count_must_match():
    with pytest.raises(BenchError, match="expected 16"):
        parse_reset(RESET_OUTPUT, 15)


# TIMING

def sta_output(slow_setup=-0.25, fast_setup=1.25, slow_hold=0.5, fast_hold=0.125, problems=""):
    def table(check, corner, clk, asynchronous=2.0):
        return (f"{check} {corner}\nGroup                                    Slack\n"
                f"----------------------------------------------\n"
                f"asynchronous                            {asynchronous:.4f}\n"
                f"clk                                     {clk:.4f}\n\n")
    return ("check_setup begin\n" + problems + "check_setup end\n"
            + table("setup", "slow", slow_setup) + table("hold", "slow", slow_hold)
            + table("setup", "fast", fast_setup) + table("hold", "fast", fast_hold)
            + "worst over both corners\n"
            + f"worst slack max {min(slow_setup, fast_setup):.4f}\n"
            + f"worst slack min {min(slow_hold, fast_hold, 2.0):.4f}\n")


def test_slack_known_answer():
    assert parse_sta(sta_output()) == (-0.25, 0.125)


def test_slack_worst_in_both_orders():
    assert parse_sta(sta_output(slow_setup=1.5, fast_setup=0.75, slow_hold=0.0625, fast_hold=0.25)) == (0.75, 0.0625)
    assert parse_sta(sta_output(slow_setup=0.75, fast_setup=1.5, slow_hold=0.25, fast_hold=0.0625)) == (0.75, 0.0625)


@pytest.mark.parametrize("change, message", [
    (("hold fast\n", "hold typical\n"), "hold slack of clk at the fast"),
    (("clk                                     1.2500", "clk                                     n/a"), "unreadable"),
    (("worst slack max -0.2500", "worst slack max -0.5000"), "differs"),
    (("worst slack min 0.1250\n", ""), "single worst hold"),
    (("check_setup end\n", ""), "constraint check"),
])
def test_slack_garbled_report_fails(change, message):
    with pytest.raises(BenchError, match=message):
        parse_sta(sta_output().replace(*change))


def test_slack_fails_on_an_untimed_register():
    with pytest.raises(BenchError, match="found problems"):
        parse_sta(sta_output(problems="Warning: There is 1 unclocked register/latch pin.\n"))


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0002] Found 1 net violations.
"""


def test_route_violations_known_answer():
    assert parse_route("", ROUTE_LOG) == (0, 1)
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert parse_route(report, ROUTE_LOG) == (2, 1)


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations", "Count of violations"),
    ("net violations", "net errors"),
])
def test_route_garbled_log_fails(change):
    with pytest.raises(BenchError):
        parse_route("", ROUTE_LOG.replace(*change))


# RESET BENCH ON THE PLANTED FAULT

def run_reset(copy, folder):
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "saltune.logic", "reset"], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_reset_bench_catches_a_register_without_reset(tmp_path):
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the reset bench and was not found on PATH")
    copy = tmp_path / "project"
    for folder in ("rtl", "logic", "saltune"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))

    clean = run_reset(copy, tmp_path / "clean")
    assert clean.returncode == 0, clean.stderr
    assert "unknown_outputs = 0" in clean.stdout

    patch = ROOT / "tests/faults/odd_want_without_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    planted = run_reset(copy, tmp_path / "planted")
    assert planted.returncode == 0, planted.stderr
    assert "unknown after reset: rtl: core.odd_want" in planted.stdout
    assert "(core.odd_want)" in planted.stdout
    assert "unknown_outputs = 2" in planted.stdout
