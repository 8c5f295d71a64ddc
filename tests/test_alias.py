import math
import types

import numpy as np
import pytest

from saltune import alias, benches

START, WINDOW = 3e-6, 20e-6
TONES = {50e3: (0.4, 0.3), 450e3: (0.02, -1.1), 9.95e6: (0.05, 2.0), 40.35e6: (0.001, 0.5)}


def uneven_times(stop, points, seed=5):
    """Variable steps with a repeated point now and then, as ngspice writes
    them at breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    t = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    repeats = rng.choice(np.arange(1, points), 50, replace=False)
    return np.sort(np.concatenate((t, t[repeats])))


def signal(t, scale=1.0):
    return 0.9 + sum(scale * a * np.cos(2 * math.pi * f * t + phase) for f, (a, phase) in TONES.items())


@pytest.fixture(scope="module")
def record():
    t = uneven_times(START + WINDOW + 1e-6, 200000)
    return t, signal(t)


def test_each_tone(record):
    t, v = record
    for frequency, (size, phase) in TONES.items():
        found = alias.amplitude(t, v, frequency, START, START + WINDOW, tones=TONES)
        assert abs(found) == pytest.approx(size, rel=2e-3)
        assert np.angle(found) == pytest.approx(phase, abs=2e-3)


def test_twice_the_amplitude(record):
    t, v = record
    single = alias.peak(t, v, 9.95e6, START, START + WINDOW, tones=TONES)
    double = alias.peak(t, signal(t, 2.0), 9.95e6, START, START + WINDOW, tones=TONES)
    assert 20 * math.log10(double / single) == pytest.approx(6.02, abs=0.01)
    assert alias.fold_db(0.05, 2e-3, 0.05, 0.1) - alias.fold_db(0.05, 4e-3, 0.05, 0.1) == pytest.approx(6.02, abs=0.01)


def test_fold_figure():
    assert alias.fold_db(0.05, 0.001, 0.05, 0.1) == pytest.approx(40.0)
    with pytest.raises(ValueError, match="positive"):
        alias.fold_db(0.05, 0.0, 0.05, 0.1)


def test_blocker():
    blocker = alias.Blocker("fclk", 10e6, -50e3)
    assert blocker.frequency == pytest.approx(9.95e6)
    assert blocker.fold_bin(WINDOW) == 1


def test_products():
    odd = [9.95e6, 20.15e6, 29.75e6, 40.35e6, 5.45e6]
    assert alias.collisions(odd, [50e3, 150e3, 250e3, 350e3, 450e3], 5e6) == []
    even = [9.9e6, 20.2e6, 29.7e6, 40.4e6, 5.5e6]
    assert (9.9e6, 20.2e6, -1, 300e3) in alias.collisions(even, [100e3, 200e3, 300e3, 400e3, 500e3], 5e6)


def test_plan_of_the_bench():
    benches.alias.check_plan(benches.ALIAS_BLOCKERS, benches.ALIAS_LINES_HZ, benches.ALIAS_WINDOW)
    assert alias.product_bins(benches.ALIAS_BLOCKERS, WINDOW) == pytest.approx([100e3, 200e3, 300e3, 400e3, 500e3])


def test_plan_with_folds_above_the_band():
    # Four slices whose extra half slots rotate over four periods leave lines
    # at multiples of 2.5 MHz; their blockers fold onto 550 to 750 kHz.
    rotated = benches.ALIAS_BLOCKERS + (
        alias.Blocker("7p5mhz", 7.5e6, 550e3),
        alias.Blocker("17p5mhz", 17.5e6, -650e3),
        alias.Blocker("25mhz", 25e6, 750e3),
    )
    alias.check_plan(rotated, 2.5e6, WINDOW)
    assert max(alias.product_bins(rotated, WINDOW)) == pytest.approx(800e3)
    with pytest.raises(ValueError, match="folds onto"):
        alias.check_plan(rotated, 5e6, WINDOW)
    with pytest.raises(ValueError, match="not distinct"):
        alias.check_plan(rotated + (alias.Blocker("32p5mhz", 32.5e6, -550e3),), 2.5e6, WINDOW)


def test_garbled_input(record):
    t, v = record
    stop = START + WINDOW
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        alias.amplitude(t, bad, 50e3, START, stop)
    with pytest.raises(ValueError, match="monotonic"):
        alias.amplitude(t[::-1], v, 50e3, START, stop)
    with pytest.raises(ValueError, match="whole number"):
        alias.amplitude(t, v, 50e3, START, stop - 1e-9)
    with pytest.raises(ValueError, match="whole number"):
        alias.amplitude(t, v, 50e3, START, stop, tones=[9.97e6])
    with pytest.raises(ValueError, match="outside the record"):
        alias.amplitude(t, v, 50e3, START + 2e-6, stop + 2e-6)
    with pytest.raises(ValueError, match="points per period"):
        alias.amplitude(t[::50], v[::50], 50e3, START, stop, tones=[40.35e6])


# BENCH ON SYNTHETIC RUNS

FOLDS_DB = {"fclk": 12.0, "2fclk": 25.0, "3fclk": 33.0, "4fclk": 30.0, "5mhz": 38.0}


def fake_run(stuck=False):
    def run(corner, code, sources, stop, name, **options):
        t = uneven_times(stop, 120000)
        blockers = name.endswith("blockers")
        vin = np.zeros_like(t)
        vout = np.zeros_like(t)
        for blocker in benches.ALIAS_BLOCKERS:
            fold = 2 * math.pi * blocker.fold_hz * t
            if blockers:
                vin += 0.05 * np.cos(2 * math.pi * blocker.frequency * t)
                vout += 0.1 * 10 ** (-FOLDS_DB[blocker.label] / 20) * np.cos(fold + 0.4)
            else:
                vin += 0.05 * np.cos(fold)
                vout += 0.1 * np.cos(fold - 0.3)
        duty = np.zeros_like(t) if stuck else 1.8 * ((t % 100e-9) < 42e-9)
        return {"time": t, "vin": vin, "vout": vout, "duty_line": duty}
    return run


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setattr(benches, "trimmed", lambda corner: (8, {}))
    monkeypatch.setattr(benches.spice, "Corner", lambda: types.SimpleNamespace(vdd=1.8))
    return monkeypatch


def test_bench_figures(bench, capsys):
    bench.setattr(benches.filterdeck, "run", fake_run())
    assert benches.main(["alias"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    for label, expected in FOLDS_DB.items():
        assert figures[f"fold_{label}_db"] == pytest.approx(expected, abs=0.01)
    assert figures["worst_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["fold_5mhz_khz"] == pytest.approx(450)


def test_bench_fails(bench, capsys):
    bench.setattr(benches.filterdeck, "run", fake_run(stuck=True))
    assert benches.main(["alias"]) == 1
    assert "duty line" in capsys.readouterr().err

    def crash(*args, **options):
        raise benches.spice.SimulationError("ngspice exited with 1")
    bench.setattr(benches.filterdeck, "run", crash)
    assert benches.main(["alias"]) == 1
