import pytest

from saltune import benches


def fake_rates(code):
    rate = 1 / (21e3 * 15e-12) * (1 + 0.05 * code)
    return {"r3": rate, "rq": rate / 0.7071, "r2": rate, "f3db": 505e3 * (1 + 0.05 * code)}


@pytest.fixture
def recorded(monkeypatch):
    calls = {"ramp": [], "sine": [], "trim": 0}

    def evaluate(corner, code, temp=None, vdd=None, tag=None, half_slots=None):
        calls["ramp"].append(code)
        return fake_rates(code)

    def sine_gains(corner, code):
        calls["sine"].append(code)
        return {100e3: 6.0, 500e3: 2.9 - 0.1 * code}

    def trimmed(corner):
        calls["trim"] += 1
        return 9, fake_rates(9)

    monkeypatch.setattr(benches.rampslope, "evaluate", evaluate)
    monkeypatch.setattr(benches.filterdeck, "sine_gains", sine_gains)
    monkeypatch.setattr(benches, "trimmed", trimmed)
    monkeypatch.setattr(benches.spice, "Corner", lambda: object())
    return calls


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("code", [0, 15])
def test_fixed_code_skips_trim(recorded, capsys, code):
    assert benches.main(["filter_sine", "--code", str(code)]) == 0
    figures = printed(capsys.readouterr().out)
    assert recorded == {"ramp": [code], "sine": [code], "trim": 0}
    assert figures["code"] == code
    assert figures["rel_gain_500k_db"] == pytest.approx(-3.1 - 0.1 * code)
    assert figures["biquad_q"] == pytest.approx(0.7071, rel=1e-6)


def test_trimmed_code_by_default(recorded, capsys):
    assert benches.main(["filter_sine"]) == 0
    figures = printed(capsys.readouterr().out)
    assert recorded == {"ramp": [], "sine": [9], "trim": 1}
    assert figures["code"] == 9


@pytest.mark.parametrize("argv", [["filter_sine", "--code", "16"], ["filter_sine", "--code", "x"],
                                  ["noise", "--code", "3"]])
def test_bad_fixed_code(recorded, argv):
    with pytest.raises(SystemExit):
        benches.main(argv)
    assert recorded == {"ramp": [], "sine": [], "trim": 0}
