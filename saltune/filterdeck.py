"""Whole-filter transients: the core with its generator, sources and loads."""

from . import fixture, spectrum, spice, wrdata

MID_CODE = 8


def deck(corner, code, sources, stop, vdd_lines=None, title="whole filter", step="1n", reset_release=20e-9,
         nodeset=True, probes=(), saves=()):
    """sources drive inp_s and inn_s; the core sees them through 100 Ohm.
    probes are (name, expression) pairs written beside the standard vectors,
    and saves the vectors that they need."""
    vdd = corner.vdd
    lines = [f"* saltune {title} at code {code}"]
    lines += corner.preamble()
    lines += vdd_lines or fixture.supplies(vdd)
    lines += fixture.generator(code, vdd, reset_release)
    lines += [
        "* FILTER",
        "XDUT inp inn outp outn vcm duty ibias vdd 0 saltune_core",
    ]
    lines += fixture.filter_ports()
    lines += ["* SOURCES"] + sources
    if nodeset:
        lines += fixture.core_nodesets(vdd)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        " ".join(["save v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.bpp) v(xdut.bpn) v(xdut.x1.stup) v(xdut.x2.stup)",
                  *saves]),
        f"tran {step} {stop:.6g}",
        "let vin = v(inp) - v(inn)",
        "let vout = v(outp) - v(outn)",
        "let cmout = (v(outp) + v(outn)) / 2 - v(vcm)",
        "let cmbp = (v(xdut.bpp) + v(xdut.bpn)) / 2 - v(vcm)",
        "let dbp = v(xdut.bpp) - v(xdut.bpn)",
        "let stup1 = v(xdut.x1.stup)",
        "let stup2 = v(xdut.x2.stup)",
        *(f"let {name} = {expression}" for name, expression in probes),
        " ".join(["wrdata filter.txt vin vout cmout cmbp dbp stup1 stup2", *(name for name, _ in probes)]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, code, sources, stop, name, **options):
    workdir = corner.workdir / name
    spice.run(deck(corner, code, sources, stop, **options), workdir, name)
    return wrdata.read_wrdata(workdir / "filter.txt")


def sine_sources(vcm, frequencies, amplitude):
    """One SIN source per tone and side, stacked in series into inp_s and
    inn_s, each tone at amplitude peak, differential."""
    half = amplitude / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        below = "0"
        for number, frequency in enumerate(frequencies, start=1):
            above = f"in{side}_s" if number == len(frequencies) else f"in{side}_t{number}"
            offset = f"{vcm:g}" if number == 1 else "0"
            lines.append(f"VS{side.upper()}{number} {above} {below} SIN({offset} {sign * half:g} {frequency:.9g})")
            below = above
    return lines


def sine_gains(corner, code):
    """Gain (dB) at 100 kHz and 500 kHz, both tones at once, over one 10 us
    window after 3 us."""
    vcm = corner.vdd / 2
    amplitude = 0.05         # peak, differential, each tone
    half = amplitude / 2
    sources = [
        f"VSP1 inp_t 0 SIN({vcm:g} {half:g} 100k)",
        f"VSP2 inp_s inp_t SIN(0 {half:g} 500k)",
        f"VSN1 inn_t 0 SIN({vcm:g} {-half:g} 100k)",
        f"VSN2 inn_s inn_t SIN(0 {-half:g} 500k)",
    ]
    start, window = 3e-6, 10e-6
    data = run(corner, code, sources, start + window, "sine")
    return {f: spectrum.tone_gain_db(data["time"], data["vin"], data["vout"], f, start,
                                     n_periods=round(window * f))
            for f in (100e3, 500e3)}
