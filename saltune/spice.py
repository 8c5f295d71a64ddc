"""Running ngspice from the benches that write their own decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

# Leaf blocks, as signoff lists them, and the levels above them.
LEAVES = ["tgate", "cint", "ota", "cmfb", "bias", "vcm_ref", "nonoverlap"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_4"]
LEVELS = ["sw2r", "int1", "int2", "saltune_core"]
KIT_CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines of a log that void a run.
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|aborted|timestep too small|"
                   r"singular matrix|could not find a valid modelname|unknown subckt|"
                   r"no such vector|gmin stepping failed.*\n.*source stepping failed",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def kit_path(relative):
    """A file of the kit under $PDK_ROOT. There is no default folder, so a
    run never picks up another copy of the kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / relative


class Corner:
    """The run's corner, from signoff's environment or given by hand."""

    def __init__(self, name=None, process=None, vdd=None, temp=None, res=None, cap=None):
        env = os.environ
        self.name = name or env.get("SIGNOFF_CORNER", "tt")
        self.process = process or env.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(vdd if vdd is not None else env.get("SIGNOFF_VDD", 1.8))
        self.temp = float(temp if temp is not None else env.get("SIGNOFF_TEMP", 27))
        self.res = res or env.get("SIGNOFF_RES", "nom")
        self.cap = cap or env.get("SIGNOFF_CAP", "nom")
        self.header = env.get("SIGNOFF_HEADER")
        self.netlist = env.get("SIGNOFF_NETLIST")
        self.workdir = Path(env.get("SIGNOFF_DIR", ROOT / "build/run" / self.name))

    def preamble(self, temp=None, vdd=None):
        """Models, leaf cells and the levels above, with an optional override
        of temperature and supply (the trim runs at 27 C and 1.8 V)."""
        lines = []
        defined = set()
        if self.header:
            lines.append(f".include {self.header}")
            lines.append(f".include {self.netlist}")
            defined = defined_subcircuits(self.netlist)
        else:
            if self.res != "nom" or self.cap != "nom":
                raise SimulationError("res and cap corners need signoff's header; run through signoff sim")
            lines.append(f".lib {kit_path(COMBINED_LIB)} {self.process}")
            lines.append(f".temp {self.temp:g}")
            lines.append(f".param vdd={self.vdd:g}")
        # A configuration may hand over only some blocks (int2 drawn, say);
        # the rest come from circuits/.
        for leaf in LEAVES:
            if leaf not in defined:
                lines.append(f".include {ROOT / 'circuits' / (leaf + '.spice')}")
        if not set(KIT_CELLS) <= defined:
            lines.append(f".include {kit_path(KIT_CELL_SPICE)}")
        for level in LEVELS:
            if level not in defined:
                lines.append(f".include {ROOT / 'circuits' / (level + '.spice')}")
        if temp is not None:
            lines.append(f".temp {temp:g}")
        if vdd is not None:
            lines.append(f".param vdd={vdd:g}")
        return lines


def defined_subcircuits(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def subcircuit_body(path, name):
    """The lines of a subcircuit's definition in a netlist, or None."""
    text = Path(path).read_text()
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b(.*?)^\s*\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    return match.group(1).splitlines() if match else None


def is_flat(path, name):
    """True when the netlist defines the subcircuit with no subcircuit
    instances inside, as an extraction does."""
    body = subcircuit_body(path, name)
    if body is None:
        return False
    lines = [line for line in body[1:] if line.strip() and not line.lstrip().startswith("*")]
    devices = [line for line in lines if not line.lstrip().startswith("+")]
    return not any(re.match(r"\s*x\S*\s.*\b(ota|cmfb|sw2r|cint|tgate)\b", line, re.IGNORECASE) for line in devices)


def has_nets(path, name, nets):
    """True when every net of nets appears in the subcircuit's definition."""
    body = subcircuit_body(path, name)
    if body is None:
        return False
    words = set(" ".join(body).lower().split())
    return all(net.lower() in words for net in nets)


def with_usage(deck):
    """The deck with ngspice's run statistics printed at the end of its
    control section, for the bench profile."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        return deck
    lines.insert(ends[-1], "rusage all")
    return "\n".join(lines) + "\n"


def run(deck, workdir, name):
    """Write and run one deck in batch mode; return the log text.

    A non-zero exit, a fatal line in the log or a missing output voids the run.
    """
    deck = with_usage(deck)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_path}; see {log_path}")
    match = FATAL.search(log)
    if match:
        raise SimulationError(f"ngspice reported '{match.group(0).strip()}' on {deck_path}; see {log_path}")
    if "Transient op started" in log:
        raise SimulationError(f"the operating point of {deck_path} converged only by the transient "
                              f"fallback, which can leave a latch unsettled; see {log_path}")
    return log


def measures(log):
    """name = value pairs that .meas and echo printed."""
    found = {}
    for line in log.splitlines():
        # .meas lines may go on with from=, to=, targ= and trig= fields
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
