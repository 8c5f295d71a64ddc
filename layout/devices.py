import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is not set; it must name the folder that holds sky130A")
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
CACHE = ROOT / "build/gds/devices"

SCRIPT = """\
load {name} -silent
set p [sky130::{device}_defaults]
{settings}
sky130::{device}_draw $p
save {name}
gds write {name}.gds
quit -noprompt
"""


def _value(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def draw(name, device, **params):
    """One device from Magic's generator, as a gdstk cell named name.

    device is the kit's device name (sky130_fd_pr__nfet_01v8_lvt, or a
    res_high_po width such as sky130_fd_pr__res_high_po_2p85); params are the
    generator's keys (w, l, nf, nx, guard, ...). The GDS is written under
    build/gds/devices and redrawn whenever the parameters change.
    """
    CACHE.mkdir(parents=True, exist_ok=True)
    settings = "\n".join(f"dict set p {key} {_value(value)}" for key, value in sorted(params.items()))
    script = SCRIPT.format(name=name, device=device, settings=settings)
    tcl = CACHE / f"{name}.tcl"
    gds = CACHE / f"{name}.gds"
    if not (gds.exists() and tcl.exists() and tcl.read_text() == script):
        # Magic loads a NAME.mag left from an older parameter set and draws on
        # top of it, so every view of the name goes first.
        for stale in (gds, CACHE / f"{name}.mag"):
            stale.unlink(missing_ok=True)
        tcl.write_text(script)
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl.name],
                                cwd=CACHE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL)
        (CACHE / f"{name}.log").write_text(result.stdout)
        if result.returncode != 0 or not gds.exists():
            raise RuntimeError(f"Magic did not draw {name} ({device}); see {CACHE / (name + '.log')}")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise RuntimeError(f"{gds} holds no cell {name}")
    return cells[name], library.cells
