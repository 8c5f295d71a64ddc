import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# No default folder: an unset PDK_ROOT leaves a path that does not exist, and the run fails on it
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set"))
HD = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
TT_LIBERTY = HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SLOW_LIBERTY = HD / "lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIBERTY = HD / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
CELL_MODELS = [HD / "verilog/primitives.v", HD / "verilog/sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

RTL = ROOT / "rtl/duty_gen.sv"
BENCH = ROOT / "rtl/duty_gen_tb.sv"
RESET_BENCH = ROOT / "rtl/duty_reset_tb.sv"
FLOW_CONFIG = ROOT / "logic/config.mk"
SDC = ROOT / "logic/duty_gen.sdc"
STA_SCRIPT = ROOT / "logic/sta.tcl"

CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}
STATE_PINS = ("Q", "Q_N")
REGISTER_TYPES = re.compile(r"^\$(a?l?dffe?|adffe?|sdffc?e?|dffsre?|dlatch|adlatch|dlatchsr|sr|ff)$")


class BenchError(Exception):
    pass


def workdir(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log, timeout, env=None, cwd=None):
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd or folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(str(command[0])).name} took over {timeout} s")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} failed with exit {result.returncode}, see {folder / log}")
    return result.stdout


# SYNTHESIS

def synthesise(folder):
    netlist = folder / "duty_gen_synth.v"
    env = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(TT_LIBERTY), NETLIST=str(netlist))
    run(["yosys", "-q", "-c", "logic/synth.tcl"], folder, "synth.log", 300, env=env, cwd=ROOT)
    return netlist


def simulate(folder, name, top, sources, options=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-o", image, "-s", top, *sources], folder, f"{name}_compile.log", 300)
    return run(["vvp", "-n", image], folder, f"{name}.log", 600)


# SELF-CHECKING BENCH

def parse_bench(output):
    """Checks passed and the names of those that failed, from one run of duty_gen_tb."""
    summaries = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    figures = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if len(summaries) != 1 or len(figures) != 1:
        raise BenchError("the testbench printed no single summary")
    passed, failed = (int(value) for value in summaries[0])
    names = re.findall(r"^FAIL (.+) \(\d+ faults\)$", output, re.MULTILINE)
    if int(figures[0]) != failed or len(names) != failed:
        raise BenchError(f"the testbench counts {failed} failures but names {len(names)}")
    if passed + failed == 0:
        raise BenchError("the testbench ran no check")
    return passed, names


def bench():
    folder = workdir("duty_bench")
    netlist = synthesise(folder)
    runs = {
        "rtl": simulate(folder, "rtl", "duty_gen_tb", [RTL, BENCH]),
        "gates": simulate(folder, "gates", "duty_gen_tb", [*CELL_MODELS, netlist, BENCH],
                          ["-DGATE_LEVEL", *CELL_DEFINES]),
    }
    failures = []
    for view, output in runs.items():
        passed, names = parse_bench(output)
        print(f"{view}: {passed} checks passed, {len(names)} failed")
        failures += [f"{view}: {name}" for name in names]
    for name in failures:
        print(f"failed: {name}")
    print(f"failures = {len(failures)}")


# REGISTER LISTS

def rtl_registers(design):
    """Hierarchical names of every register bit in Yosys's JSON of the flattened RTL."""
    module = only_module(design)
    state = []
    for cell in module.get("cells", {}).values():
        if REGISTER_TYPES.match(cell["type"]):
            state += [bit for bit in cell["connections"]["Q"] if isinstance(bit, int)]
        elif "dff" in cell["type"] or "latch" in cell["type"]:
            raise BenchError(f"register cell {cell['type']} is not known to the reset bench")
    if not state:
        raise BenchError("the RTL holds no register")
    names = bit_names(module)
    missing = [bit for bit in state if bit not in names]
    if missing:
        raise BenchError(f"{len(missing)} register bits have no name in the RTL")
    return [names[bit] for bit in state]


def only_module(design):
    modules = {name: module for name, module in design.get("modules", {}).items()
               if "blackbox" not in module.get("attributes", {})}
    if len(modules) != 1:
        raise BenchError(f"expected one flat module, found {len(modules)}")
    return next(iter(modules.values()))


def bit_names(module):
    """A name for every named bit of a module in Yosys's JSON, the shortest net first."""
    names = {}
    for net, entry in sorted(module.get("netnames", {}).items(), key=lambda item: (len(item[0]), item[0])):
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        for position, bit in enumerate(bits):
            if bit in names or not isinstance(bit, int):
                continue
            if len(bits) == 1 and offset == 0 and not entry.get("upto"):
                names[bit] = net
            else:
                index = offset + (len(bits) - 1 - position if entry.get("upto") else position)
                names[bit] = f"{net}[{index}]"
    return names


def gate_registers(design):
    """Instance, state pin and net of every register cell, from Yosys's JSON of the netlist."""
    module = only_module(design)
    names = bit_names(module)
    registers = []
    for instance, cell in sorted(module.get("cells", {}).items()):
        pins = cell.get("connections", {})
        if not CLOCK_PINS & set(pins):
            continue
        pin = next((name for name in STATE_PINS if pins.get(name)), None)
        if pin is None:
            raise BenchError(f"register {instance} ({cell['type']}) has no state output connected")
        registers.append((instance, pin, names.get(pins[pin][0], "unnamed net")))
    if not registers:
        raise BenchError("the netlist holds no register")
    return registers


def escape(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def register_include(references, names):
    """SystemVerilog for duty_reset_tb: REGISTERS, unknown_registers() and register_names."""
    count = len(references)
    lines = [f"localparam int REGISTERS = {count};", "",
             f"function automatic logic [{count - 1}:0] unknown_registers();"]
    lines += [f"  unknown_registers[{index}] = $isunknown({reference});"
              for index, reference in enumerate(references)]
    lines += ["endfunction", "", f"string register_names [{count}] = '{{"]
    lines += [f"  \"{name}\"{',' if index < count - 1 else ''}" for index, name in enumerate(names)]
    lines += ["};", ""]
    return "\n".join(lines)


def rtl_include(names):
    references = []
    for name in names:
        path, _, index = name.partition("[")
        references.append("dut." + ".".join(escape(part) for part in path.split(".")) + (f"[{index}" if index else ""))
    return register_include(references, names)


def gate_include(registers):
    references = [f"dut.{escape(instance)}.{pin}" for instance, pin, _ in registers]
    return register_include(references, [f"{instance}.{pin} ({net})" for instance, pin, net in registers])


# RESET BENCH

def parse_reset(output, registers):
    """Signals unknown after reset and their names, from one run of duty_reset_tb."""
    start = re.findall(r"^unknown at the start: (\d+) of (\d+)$", output, re.MULTILINE)
    figures = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    if len(start) != 1 or len(figures) != 1:
        raise BenchError("the reset testbench printed no single summary")
    unknown, signals = (int(value) for value in start[0])
    if signals != registers + 1:
        raise BenchError(f"the reset testbench watched {signals} signals, expected {registers + 1}")
    if unknown != signals:
        raise BenchError(f"only {unknown} of {signals} signals were unknown at the start, so the test is void")
    names = re.findall(r"^unknown after reset: (.+)$", output, re.MULTILINE)
    if len(names) != int(figures[0]):
        raise BenchError(f"the reset testbench counts {figures[0]} unknown signals but names {len(names)}")
    return names


def reset():
    folder = workdir("duty_reset")
    rtl_json = folder / "duty_gen_rtl.json"
    run(["yosys", "-q", "-p", f"read_slang {RTL} --top duty_gen; proc; flatten; opt_clean; write_json {rtl_json}"],
        folder, "rtl_registers.log", 300, env=dict(os.environ, TMPDIR="/tmp"))
    names = rtl_registers(json.loads(rtl_json.read_text()))
    netlist = synthesise(folder)
    gates_json = folder / "duty_gen_gates.json"
    run(["yosys", "-q", "-p", f"read_liberty -lib {TT_LIBERTY}; read_verilog {netlist}; hierarchy -top duty_gen; "
         f"write_json {gates_json}"], folder, "gate_registers.log", 300, env=dict(os.environ, TMPDIR="/tmp"))
    registers = gate_registers(json.loads(gates_json.read_text()))

    unknown = []
    views = [("rtl", names, rtl_include(names), [RTL]),
             ("gates", registers, gate_include(registers), [*CELL_MODELS, netlist])]
    for view, listed, include, sources in views:
        view_folder = folder / view
        view_folder.mkdir(exist_ok=True)
        (view_folder / "duty_reset_registers.svh").write_text(include)
        output = simulate(view_folder, "duty_reset", "duty_reset_tb", [*sources, RESET_BENCH],
                          [f"-I{view_folder}", *(CELL_DEFINES if view == "gates" else [])])
        found = parse_reset(output, len(listed))
        print(f"{view}: {len(listed)} registers and the output unknown at the start, {len(found)} unknown after reset")
        unknown += [f"{view}: {name}" for name in found]
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"unknown_outputs = {len(unknown)}")


# FLOW

def parse_slack_tables(output):
    """Slack of each path group, by check and corner, from logic/sta.tcl's tables."""
    tables = {}
    for check, corner, body in re.findall(r"^(setup|hold) (slow|fast)\nGroup\s+Slack\n-+\n((?:\S+\s+\S+\n)+)",
                                          output, re.MULTILINE):
        groups = {}
        for line in body.splitlines():
            group, value = line.split()
            try:
                groups[group] = float(value)
            except ValueError:
                raise BenchError(f"unreadable {check} slack {value!r} of {group} at the {corner} corner")
        tables[check, corner] = groups
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if "clk" not in tables.get((check, corner), {}):
                raise BenchError(f"the timing report has no {check} slack of clk at the {corner} corner")
    return tables


def parse_sta(output):
    """Worst setup and hold slack over both corners, from the output of logic/sta.tcl."""
    checks = re.search(r"^check_setup begin$(.*?)^check_setup end$", output, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise BenchError("the timing report lacks its constraint check")
    if checks.group(1).strip():
        raise BenchError("the constraint check found problems:\n" + checks.group(1).strip())
    tables = parse_slack_tables(output)
    worst = []
    for check, delay in (("setup", "max"), ("hold", "min")):
        value = min(slack for (kind, _), groups in tables.items() if kind == check for slack in groups.values())
        if value != value or abs(value) > 1e3:
            raise BenchError(f"the worst {check} slack is not finite, so some path is not timed")
        totals = re.findall(rf"^worst slack {delay} (\S+)$", output, re.MULTILINE)
        if len(totals) != 1:
            raise BenchError(f"the timing report has no single worst {check} slack")
        if abs(float(totals[0]) - value) > 1e-3:
            raise BenchError(f"the worst {check} slack {totals[0]} differs from the corners' {value}")
        worst.append(value)
    return tuple(worst)


def parse_route(drc_report, route_log):
    """Violations left by the detailed router: its DRC report and the last antenna check."""
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    totals = re.findall(r"Number of violations = (\d+)\.", route_log)
    antennas = re.findall(r"Found (\d+) net violations\.", route_log)
    if not totals or not antennas:
        raise BenchError("the routing log has no violation count or antenna check")
    if "Complete detail routing." not in route_log:
        raise BenchError("the routing log does not end its detailed routing")
    return max(markers, int(totals[-1])), int(antennas[-1])


def flow():
    folder = workdir("duty_flow")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = folder / "orfs"
    work.mkdir(exist_ok=True)
    start = time.monotonic()
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish"], work, "flow.log", 3600,
        env=dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(PDK_ROOT)))
    seconds = time.monotonic() - start

    results = work / "results/sky130hd/duty_gen/base"
    reports = work / "reports/sky130hd/duty_gen/base"
    logs = work / "logs/sky130hd/duty_gen/base"
    needed = [results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
              logs / "5_2_route.log"]
    for path in needed:
        if not path.exists():
            raise BenchError(f"the flow wrote no {path.name}")
    env = dict(os.environ, SLOW_LIBERTY=str(SLOW_LIBERTY), FAST_LIBERTY=str(FAST_LIBERTY),
               ROUTED_ODB=str(results / "6_final.odb"), ROUTED_SPEF=str(results / "6_final.spef"),
               DUTY_SDC=str(SDC))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", STA_SCRIPT],
                 folder, "sta.log", 600, env=env)
    setup, hold = parse_sta(output)
    drc, antennas = parse_route((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())

    cells = re.search(r"^functional cells (\d+) area (\S+)$", output, re.MULTILINE)
    if cells:
        print(f"routed generator: {cells.group(1)} cells other than fill and taps, {cells.group(2)} um^2")
    print(f"router: {drc} DRC violations, {antennas} antenna violations")
    print(f"the flow took {seconds:.0f} s with 2 threads")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antennas}")


COMMANDS = {"bench": bench, "reset": reset, "flow": flow}


def main(argv=None):
    parser = argparse.ArgumentParser(description="command benches of the duty generator")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.bench]()
    except (BenchError, OSError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
