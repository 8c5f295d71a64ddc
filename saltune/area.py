"""Area estimate of each block from the device sizes of its SPICE subcircuit,
int2's drawn area from its GDS, and the macro's total."""

import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .spice import ROOT, SimulationError, kit_path

# A MOS takes its gate area W x L times this factor, for its source and drain
# diffusion, contacts and spacing to the next device. Resistor bodies and MIM
# plates are taken at W x L.
MOS_OVERHEAD = 4.0

ANALOG_BLOCKS = ("int1", "int2", "nonoverlap", "bias", "vcm_ref")
DRAWN = {"int2": ROOT / "build/gds/int2.gds"}
KIT_CELLS = ("sky130_fd_sc_hd__buf_4",)
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SYNTH_LOG = ROOT / "build/logic/synth.log"
GENERATOR = "duty_gen"


class AreaError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    defaults: dict = field(default_factory=dict)
    params: list = field(default_factory=list)      # .param lines in order
    devices: list = field(default_factory=list)     # (name, words) of each instance


# PARSING
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _assignments(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise AreaError(f"expected name=value, found {word!r}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def _split(line):
    """Words of a line, with the spaces round '=' and inside {} removed."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{]+|\{[^}]*\})+", line)


def parse(text):
    """Subcircuits of a SPICE text by lower-case name."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = _split(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f".subckt {words[1]} inside {current.name}")
            current = Subcircuit(words[1].lower())
            for word in words[2:]:
                if "=" in word:
                    current.defaults.update(_assignments([word]))
        elif keyword == ".ends":
            if current is None:
                raise AreaError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is None or keyword.startswith("."):
            if current is not None and keyword == ".param":
                current.params.append(_assignments(words[1:]))
            continue
        else:
            current.devices.append((words[0], words[1:]))
    if current is not None:
        raise AreaError(f"{current.name} has no .ends")
    return found


# EXPRESSIONS
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text, scope):
    """A number, a parameter or a {} expression of them."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text, re.IGNORECASE)
    if match:
        return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise AreaError(f"cannot read {text!r}") from error
    return _evaluate(tree.body, scope, text)


def _evaluate(node, scope, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in scope:
            raise AreaError(f"unknown parameter {node.id} in {text!r}")
        return scope[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_evaluate(node.left, scope, text), _evaluate(node.right, scope, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_evaluate(node.operand, scope, text))
    raise AreaError(f"cannot evaluate {text!r}")


# DEVICE AREAS
def device_kind(model):
    model = model.lower()
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return "mos"
    if re.match(r"sky130_fd_pr__res_", model):
        return "resistor"
    if re.match(r"sky130_fd_pr__cap_mim_", model):
        return "mim"
    if model.startswith("sky130_fd_sc_"):
        return "cell"
    return None


def device_areas(circuits, name, overrides=None, cell_areas=None, mos_overhead=MOS_OVERHEAD):
    """Total area (um2) of each kind of device in a subcircuit and all below
    it: mos, resistor, mim and cell (kit standard cells). Wire capacitors and
    other SPICE primitives take no area."""
    circuit = circuits.get(name.lower())
    if circuit is None:
        raise AreaError(f"no subcircuit {name}")
    scope = {}
    for key, text in circuit.defaults.items():
        scope[key] = value(text, scope)
    for key, number in (overrides or {}).items():
        if key not in scope:
            raise AreaError(f"{name} has no parameter {key}")
        scope[key] = number
    for assignments in circuit.params:
        for key, text in assignments.items():
            scope[key] = value(text, scope)

    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0, "cell": 0.0}
    for instance, words in circuit.devices:
        if instance[0].lower() != "x":
            continue
        positional = [word for word in words if "=" not in word]
        if not positional:
            raise AreaError(f"{instance} in {name} names no model")
        model = positional[-1].lower()
        settings = {key: value(text, scope) for key, text in _assignments(
            [word for word in words if "=" in word]).items()}
        kind = device_kind(model)
        if kind in ("mos", "resistor", "mim"):
            if "w" not in settings or "l" not in settings:
                raise AreaError(f"{instance} in {name} has no W and L")
            area = settings["w"] * settings["l"]
            totals[kind] += area * (mos_overhead if kind == "mos" else 1.0)
        elif kind == "cell":
            if cell_areas is None or model not in cell_areas:
                raise AreaError(f"no area for the kit cell {model} in {name}")
            totals["cell"] += cell_areas[model]
        elif model in circuits:
            below = device_areas(circuits, model, settings, cell_areas, mos_overhead)
            for key in totals:
                totals[key] += below[key]
        else:
            raise AreaError(f"{instance} in {name}: unknown model or subcircuit {model}")
    return totals


# DRAWN AND SYNTHESISED AREAS
def drawn_size(gds, cell):
    """Width and height (um) of a cell's bounding box in a GDS file."""
    import gdstk

    if not Path(gds).is_file():
        raise AreaError(f"{gds} is missing; run make layout")
    library = gdstk.read_gds(str(gds))
    found = [item for item in library.cells if item.name == cell]
    if not found:
        raise AreaError(f"{gds} holds no cell {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise AreaError(f"{cell} in {gds} is empty")
    (left, bottom), (right, top) = box
    return right - left, top - bottom


def liberty_area(text, cell):
    match = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{(.*?)\barea\s*:\s*([\d.eE+-]+)\s*;',
                      text, re.DOTALL)
    if not match or "cell (" in match.group(1):
        raise AreaError(f"no area of {cell} in the Liberty")
    return float(match.group(2))


def synth_area(text, module):
    """Cell area (um2) of a module from Yosys's stat -liberty."""
    found = re.findall(rf"Chip area for module '\\?{re.escape(module)}':\s*([\d.eE+-]+)", text)
    if not found:
        raise AreaError(f"no chip area of {module} in the synthesis log")
    return float(found[-1])


# REPORT
def estimate(circuits, cell_areas, mos_overhead=MOS_OVERHEAD):
    return {block: device_areas(circuits, block, None, cell_areas, mos_overhead) for block in ANALOG_BLOCKS}


def report(spice_text, liberty_text, synth_text, drawn, mos_overhead=MOS_OVERHEAD):
    """Rows of the area table and the macro's totals. drawn maps a block to
    its drawn (width, height)."""
    circuits = parse(spice_text)
    cell_areas = {cell: liberty_area(liberty_text, cell) for cell in KIT_CELLS}
    blocks = estimate(circuits, cell_areas, mos_overhead)
    rows = []
    for block, parts in blocks.items():
        total = sum(parts.values())
        size = drawn.get(block)
        rows.append({"block": block, **parts, "estimate": total,
                     "drawn": size[0] * size[1] if size else None, "size": size})
    for cell in KIT_CELLS:
        rows.append({"block": cell, "mos": 0.0, "resistor": 0.0, "mim": 0.0, "cell": cell_areas[cell],
                     "estimate": cell_areas[cell], "drawn": None, "size": None})
    generator = synth_area(synth_text, GENERATOR)
    rows.append({"block": GENERATOR, "mos": 0.0, "resistor": 0.0, "mim": 0.0, "cell": generator,
                 "estimate": generator, "drawn": None, "size": None})

    calibrated = [row for row in rows if row["drawn"]]
    if not calibrated:
        raise AreaError("no drawn block to set the layout factor")
    factor = sum(row["drawn"] for row in calibrated) / sum(row["estimate"] for row in calibrated)
    total = 0.0
    for row in rows:
        # standard cells are already placed areas, the rest scale with the drawn block
        scale = 1.0 if row["block"] in KIT_CELLS or row["block"] == GENERATOR else factor
        row["scaled"] = row["estimate"] * scale
        row["macro"] = row["drawn"] if row["drawn"] else row["scaled"]
        total += row["macro"]
    return rows, factor, total


def markdown(rows, factor, total, mos_overhead=MOS_OVERHEAD):
    lines = [
        f"MOS overhead {mos_overhead:g} x W x L; layout factor {factor:.3f} from the drawn blocks",
        "",
        "| Block | MOS | Resistors | MIM | Kit cells | Device sum | Scaled | Drawn | In the total |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        drawn = f"{row['drawn']:.0f} ({row['size'][0]:g} x {row['size'][1]:g})" if row["drawn"] else ""
        lines.append(f"| {row['block']} | {row['mos']:.0f} | {row['resistor']:.0f} | {row['mim']:.0f} | "
                     f"{row['cell']:.0f} | {row['estimate']:.0f} | {row['scaled']:.0f} | {drawn} | "
                     f"{row['macro']:.0f} |")
    lines.append(f"| total | | | | | | | | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", default=str(ROOT / "circuits"), help="folder of the block subcircuits")
    parser.add_argument("--gds", default=str(DRAWN["int2"]), help="int2's GDS")
    parser.add_argument("--liberty", default=None, help="default: the tt Liberty under $PDK_ROOT")
    parser.add_argument("--synth-log", default=str(SYNTH_LOG))
    parser.add_argument("--mos-overhead", type=float, default=MOS_OVERHEAD)
    args = parser.parse_args(argv)
    try:
        if args.liberty is None:
            args.liberty = str(kit_path(LIBERTY))
        spice_text = "\n".join(path.read_text() for path in sorted(Path(args.circuits).glob("*.spice")))
        if not spice_text:
            raise AreaError(f"no subcircuits in {args.circuits}")
        for path in (args.liberty, args.synth_log):
            if not Path(path).is_file():
                raise AreaError(f"{path} is missing")
        drawn = {"int2": drawn_size(args.gds, "int2")}
        rows, factor, total = report(spice_text, Path(args.liberty).read_text(), Path(args.synth_log).read_text(),
                                     drawn, args.mos_overhead)
    except (AreaError, OSError, SimulationError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(markdown(rows, factor, total, args.mos_overhead))
    return 0


if __name__ == "__main__":
    sys.exit(main())
