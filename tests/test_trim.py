import math

import pytest

from saltune.trim import binary_search_code, trim_report


class Table:
    def __init__(self, values):
        self.values = values
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.values[code]


def linear(start, step):
    return Table([start + step * code for code in range(16)])


def test_linear_lower_nearer():
    table = linear(400e3, 14e3)               # 498 kHz at code 7, 512 kHz at 8
    code, f_code, measured = binary_search_code(table)
    assert (code, f_code) == (7, 498e3)
    assert len(table.calls) <= 5
    assert set(table.calls) == set(measured)


def test_linear_upper_nearer():
    table = linear(404e3, 14e3)               # 488 kHz at code 6, 502 kHz at 7
    assert binary_search_code(table)[:2] == (7, 502e3)


def test_non_linear():
    table = Table([330e3 * 1.055**code for code in range(16)])
    code, f_code, _ = binary_search_code(table)
    best = min(range(16), key=lambda c: abs(table.values[c] - 500e3))
    assert code == best == 8
    assert f_code == pytest.approx(506.5e3, rel=1e-3)


def test_mid_step_tie_keeps_upper():
    table = linear(445e3, 10e3)               # 495 kHz at code 5, 505 kHz at 6
    assert binary_search_code(table)[0] == 6


def test_target_below_range():
    table = linear(510e3, 10e3)
    code, f_code, measured = binary_search_code(table)
    assert (code, f_code) == (0, 510e3)
    assert 0 in measured


def test_target_above_range():
    table = linear(300e3, 10e3)
    code, f_code, _ = binary_search_code(table)
    assert (code, f_code) == (15, 450e3)
    assert len(table.calls) == 4


def test_exact_hit_and_other_bits():
    table = Table([100e3 * (code + 1) for code in range(8)])
    code, f_code, _ = binary_search_code(table, target_hz=500e3, bits=3)
    assert (code, f_code) == (4, 500e3)


def test_not_monotonic():
    values = linear(400e3, 14e3).values
    values[4] = 530e3
    with pytest.raises(ValueError, match="does not rise"):
        binary_search_code(Table(values))


def test_measure_raises():
    def broken(code):
        raise OSError("ngspice exited with status 1")

    with pytest.raises(RuntimeError, match="code 8"):
        binary_search_code(broken)


@pytest.mark.parametrize("value", [float("nan"), 0.0, None, "fast"])
def test_garbled_measurement(value):
    with pytest.raises(ValueError, match="code 8"):
        binary_search_code(lambda code: value)


def test_report():
    report = trim_report(7, 510e3, 494.7e3, 500e3)
    assert report["residue_pct"] == pytest.approx(2.0)
    assert report["drift_pct"] == pytest.approx(-3.0)
    assert report["error_pct"] == pytest.approx(-1.06)
    with pytest.raises(ValueError, match="present"):
        trim_report(7, 510e3, math.nan, 500e3)
