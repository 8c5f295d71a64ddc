import numpy as np
import pytest

from saltune.levels import check_table, derive_table, interpolate_levels, write_sv_table

PLAN_TABLE = [0, 3, 6, 9, 12, 15, 19, 23, 27, 31, 36, 41, 46, 51, 57, 63]
RC_FACTOR = {"tt": 1.0, "ss_cold": 1.281, "ff_hot": 0.751}
C = 15e-12


def ideal_cutoffs(r_level27):
    """Cutoff proportional to G(m) = m/R1 + (1-m)/R2 with R2/R1 = 9/4."""
    duty = np.arange(65) / 64
    conductance = duty + (1 - duty) / 2.25
    f = conductance / conductance[27] / (2 * np.pi * r_level27 * C)
    return {corner: f / factor for corner, factor in RC_FACTOR.items()}


def test_plan_table():
    worst = check_table(PLAN_TABLE, ideal_cutoffs(21e3))
    assert set(worst) == set(RC_FACTOR)
    assert all(5.5 < step < 6.2 for step in worst.values())


def test_plan_table_range_low_at_ff_hot():
    # With 21 kOhm at level 27 an ideal branch gives 440.5 kHz at level 0 and ff_hot.
    f = ideal_cutoffs(21e3)
    assert f["ff_hot"][0] == pytest.approx(440.5e3, rel=1e-4)
    with pytest.raises(ValueError, match="ff_hot.*code 0"):
        check_table(PLAN_TABLE, f, f_code0_max_hz=440e3)
    with pytest.raises(ValueError, match="level 0 gives 440.5 kHz at ff_hot"):
        derive_table(f)


def test_large_step_rejected():
    table = PLAN_TABLE.copy()
    table[6] = 20                              # 15 -> 20 is a 7.55% step
    with pytest.raises(ValueError, match="code 5 to 6"):
        check_table(table, ideal_cutoffs(21e3))
    assert check_table(table, ideal_cutoffs(21e3), max_step_pct=7.6)["tt"] == pytest.approx(7.55, abs=0.01)


def test_worst_step_picks_the_worst_corner():
    f = ideal_cutoffs(21e3)
    for slow, fast in (("tt", "ff_hot"), ("ff_hot", "tt")):
        skewed = dict(f)
        skewed[slow] = f[slow] * (1 + 0.01 * np.arange(65) / 64)
        worst = check_table(PLAN_TABLE, skewed)
        assert worst[slow] > worst[fast]


@pytest.mark.parametrize("table, message", [
    (PLAN_TABLE[:15], "16 levels"),
    (PLAN_TABLE[:15] + [65], "0..64"),
    ([-1] + PLAN_TABLE[1:], "0..64"),
    (PLAN_TABLE[:4] + [8] + PLAN_TABLE[5:], "not monotonic"),
    (PLAN_TABLE[:15] + [62.5], "whole-number"),
])
def test_bad_table(table, message):
    with pytest.raises(ValueError, match=message):
        check_table(table, ideal_cutoffs(21e3))


def test_bad_cutoffs():
    f = ideal_cutoffs(21e3)
    with pytest.raises(ValueError, match="65 cutoffs"):
        check_table(PLAN_TABLE, {"tt": f["tt"][:64]})
    garbled = f["tt"].copy()
    garbled[30] = np.nan
    with pytest.raises(ValueError, match="positive and finite"):
        check_table(PLAN_TABLE, {"tt": garbled})
    falling = f["tt"].copy()
    falling[27] = falling[23] * 0.99
    with pytest.raises(ValueError, match="does not rise at code 8"):
        check_table(PLAN_TABLE, {"tt": falling})


def test_derived_table():
    # 21.35 kOhm at level 27 puts code 8 just below 500 kHz at typical
    f = ideal_cutoffs(21.35e3)
    table, worst = derive_table(f)
    assert check_table(table, f, f_code0_max_hz=440e3, f_code15_min_hz=560e3) == worst
    assert max(worst.values()) < 6.2
    assert 490e3 <= f["tt"][table[8]] < 500e3
    for corner in RC_FACTOR:
        assert f[corner][table[0]] <= 440e3 * 0.99
        assert f[corner][table[15]] >= 560e3 * 1.01


def test_derived_from_measured_levels():
    f = ideal_cutoffs(21.35e3)
    measured = [0, 1, 2, 31, 32, 63, 64]
    sparse = {corner: interpolate_levels(measured, values[measured]) for corner, values in f.items()}
    assert derive_table(sparse)[0] == derive_table(f)[0]


def test_interpolate_levels():
    f = ideal_cutoffs(21.35e3)["tt"]
    measured = [0, 1, 2, 31, 32, 64]
    assert np.allclose(interpolate_levels(measured, f[measured]), f, rtol=1e-12)
    with pytest.raises(ValueError, match="include 0 and 64"):
        interpolate_levels([1, 32, 64], f[[1, 32, 64]])
    with pytest.raises(ValueError, match="must rise"):
        interpolate_levels([0, 32, 31, 64], f[[0, 32, 31, 64]])
    with pytest.raises(ValueError, match="matching"):
        interpolate_levels([0, 64], f[[0, 32, 64]])


def test_write_sv_table():
    text = write_sv_table(PLAN_TABLE)
    lines = text.splitlines()
    assert lines[0].strip() == "case (value)" and lines[-1].strip() == "endcase"
    assert "4'd0:    code_level = 7'd0;" in text
    assert "4'd10:   code_level = 7'd36;" in text
    assert "default: code_level = 7'd63;" in text
    assert len(lines) == 18
    with pytest.raises(ValueError):
        write_sv_table(PLAN_TABLE[::-1])


def test_code_steps_pick_the_largest_step_in_either_place():
    from saltune.levels import code_steps_pct
    early = [100, 110, 113, 116.4]
    late = [100, 103, 106.1, 116.7]
    assert code_steps_pct(early)[0] == pytest.approx(10.0)
    assert code_steps_pct(late)[0] == pytest.approx(10.0, rel=1e-3)
    assert code_steps_pct(early)[1] == pytest.approx(2.727, rel=1e-3)


def test_code_steps_fail_on_a_falling_or_garbled_record():
    from saltune.levels import code_steps_pct
    with pytest.raises(ValueError):
        code_steps_pct([100, 105, 104])
    with pytest.raises(ValueError):
        code_steps_pct([100])
    with pytest.raises(ValueError):
        code_steps_pct([100, float("nan")])
