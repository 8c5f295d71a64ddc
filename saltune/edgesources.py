"""Sources of int1's common-mode spikes at the phase edges: the step deck of
filter_step on copies of the circuits with one suspect removed at a time."""

import re
import sys
from pathlib import Path

from . import edges, filterdeck, spice, wrdata

# A charge-free switch in place of a transmission gate. It is a diagnostic
# stand-in only and never enters a product bench.
IDEAL_GATE = """
.subckt tgate_ideal a b g gb vcm wn=1 wp=1
S1 a b g 0 ideal_switch
.model ideal_switch sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends
"""

PROBES = [
    ("cms", "(v(xdut.x1.sp) + v(xdut.x1.sm)) / 2 - v(vcm)"),
    ("tail", "v(xdut.x1.xa.tail)"),
    ("ocm", "v(xdut.x1.xf.ocm) - v(vcm)"),
    ("rqcm", "(v(xdut.x1.rqe1p) + v(xdut.x1.rqe1n)) / 2 - v(vcm)"),
]
SAVES = ["v(xdut.x1.sp)", "v(xdut.x1.sm)", "v(xdut.x1.xa.tail)", "v(xdut.x1.xf.ocm)",
         "v(xdut.x1.rqe1p)", "v(xdut.x1.rqe1n)"]
SIGNALS = ["cmbp", "cms", "tail", "ocm", "rqcm"]
STOP = 1e-6
WINDOW = (0.3e-6, 0.58e-6)


def _swap_gates(text, prefix):
    return re.sub(rf"^({prefix}\S*\s.*)\stgate\s", r"\1 tgate_ideal ", text, flags=re.MULTILINE)


def _ideal_branch_copy(sw2r):
    """sw2r_ideal: sw2r with charge-free connecting gates."""
    body = re.search(r"^\.subckt sw2r\b.*?^\.ends", sw2r, re.MULTILINE | re.DOTALL).group(0)
    return sw2r + "\n" + _swap_gates(body.replace(".subckt sw2r ", ".subckt sw2r_ideal ", 1), "XG") + "\n"


def _use_ideal_branches(text, names):
    for name in names:
        text = re.sub(rf"^({name}\s.*)\ssw2r\s", r"\1 sw2r_ideal ", text, flags=re.MULTILINE)
    return text


def variant(name, texts):
    """Circuit texts by file name, with one suspect removed."""
    texts = dict(texts)
    texts["tgate"] += IDEAL_GATE
    if name == "no_sense_caps":
        texts["cmfb"] = re.sub(r"^(XCS[12]\s.*)W=10 L=10", r"\1W=1 L=1", texts["cmfb"], flags=re.MULTILINE)
    elif name == "ideal_gates":
        texts["sw2r"] = _swap_gates(_swap_gates(texts["sw2r"], "XG"), "XK")
    elif name == "ideal_parking":
        texts["sw2r"] = _swap_gates(texts["sw2r"], "XK")
    elif name == "ideal_connecting":
        texts["sw2r"] = _swap_gates(texts["sw2r"], "XG")
    elif name == "int1_ideal_connecting":
        texts["sw2r"] = _ideal_branch_copy(texts["sw2r"])
        texts["int1"] = _use_ideal_branches(texts["int1"], ["XRIN", "XR3", "XRQ"])
    elif name == "int2_ideal_connecting":
        texts["sw2r"] = _ideal_branch_copy(texts["sw2r"])
        texts["int2"] = _use_ideal_branches(texts["int2"], ["XR2"])
    elif name != "design":
        raise ValueError(f"no variant {name}")
    return texts


VARIANTS = ["design", "no_sense_caps", "ideal_parking", "ideal_connecting", "int1_ideal_connecting",
            "int2_ideal_connecting", "ideal_gates"]


def run(corner, name):
    """Spikes (high, low) in V of each signal for one variant."""
    folder = corner.workdir / "edge_sources" / name
    circuits = folder / "circuits"
    circuits.mkdir(parents=True, exist_ok=True)
    source = spice.ROOT / "circuits"
    texts = {path.stem: path.read_text() for path in source.glob("*.spice")}
    for stem, text in variant(name, texts).items():
        (circuits / f"{stem}.spice").write_text(text)
    vcm = corner.vdd / 2
    at = 0.6e-6
    sources = [
        f"VSP inp_s 0 PWL(0 {vcm:g} {at:g} {vcm:g} {at + 1e-9:g} {vcm + 0.1:g})",
        f"VSN inn_s 0 PWL(0 {vcm:g} {at:g} {vcm:g} {at + 1e-9:g} {vcm - 0.1:g})",
    ]
    deck = filterdeck.deck(corner, filterdeck.MID_CODE, sources, STOP, step="0.1n", probes=PROBES, saves=SAVES)
    deck = deck.replace(f".include {source}/", f".include {circuits}/")
    spice.run(deck, folder, "edges")
    data = wrdata.read_wrdata(folder / "filter.txt")
    return {signal: edges.spikes(data["time"], data[signal], *WINDOW) for signal in SIGNALS}


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or VARIANTS
    corner = spice.Corner()
    if corner.header:
        raise SystemExit("runs on the kit's own corners, outside signoff")
    corner.workdir = Path(corner.workdir)
    print("variant " + " ".join(f"{signal}_high_mv {signal}_low_mv" for signal in SIGNALS))
    for name in names:
        found = run(corner, name)
        print(name + " " + " ".join(f"{found[s][0] * 1e3:.1f} {found[s][1] * 1e3:.1f}" for s in SIGNALS),
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
