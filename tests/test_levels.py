from pathlib import Path

import numpy as np
import pytest

from saltune.levels import (check_table, derive_table, interpolate_levels, main, margins_pct, read_generator_cutoffs,
                            read_level_cutoffs, read_sv_table, replace_sv_table, write_sv_table)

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


# RTL TABLE
RTL = Path(__file__).resolve().parents[1] / "rtl" / "duty_gen.sv"


def test_rtl_table_round_trip():
    text = RTL.read_text()
    table = read_sv_table(text)
    assert table[0] == 0 and len(table) == 16
    assert replace_sv_table(text, table) == text
    moved = replace_sv_table(text, PLAN_TABLE)
    assert read_sv_table(moved) == PLAN_TABLE
    assert moved.count("endfunction") == text.count("endfunction")


@pytest.mark.parametrize("wrong, right, message", [
    ("4'd13:", "4'd12:", "twice"),
    ("      4'd13:   code_level", "      // code_level", "not 0..15"),
    ("function automatic logic [6:0] code_level", "function automatic logic [6:0] level_of", "no code_level"),
])
def test_garbled_rtl_table(wrong, right, message):
    text = RTL.read_text()
    assert wrong in text
    with pytest.raises(ValueError, match=message):
        read_sv_table(text.replace(wrong, right, 1))


# RANGE MARGINS
def test_margins_pick_the_worst_corner():
    f = ideal_cutoffs(21.35e3)
    (low, low_corner), (high, high_corner) = margins_pct(PLAN_TABLE, f)
    assert low_corner == "ff_hot" and high_corner == "ss_cold"
    assert low == pytest.approx((1 - f["ff_hot"][0] / 440e3) * 100)
    assert high == pytest.approx((f["ss_cold"][63] / 560e3 - 1) * 100)
    for first, second in (("tt", "ss_cold"), ("ss_cold", "tt")):
        equal = {first: f["tt"], second: f["tt"] * 1.02}
        (_, low_corner), (_, high_corner) = margins_pct(PLAN_TABLE, equal)
        assert low_corner == second and high_corner == first


# BENCH LOGS
def bench_log(f, levels=range(0, 65, 8), generator=((8, 27),)):
    lines = [f"f_level{level}_khz = {f[level] / 1e3:.6g}" for level in levels]
    lines += [f"r3_level0_per_us = 2.0"]
    for code, level in generator:
        lines += [f"gen_code{code}_level = {level}", f"gen_code{code}_khz = {f[level] / 1e3:.6g}"]
    return "\n".join(lines) + "\ncpu_s = 12\n"


def test_read_level_cutoffs():
    f = ideal_cutoffs(21.35e3)["tt"]
    levels, cutoffs = read_level_cutoffs(bench_log(f))
    assert levels == list(range(0, 65, 8))
    assert cutoffs[1] == pytest.approx(f[8], rel=1e-5)
    assert read_generator_cutoffs(bench_log(f)) == [(8, 27, pytest.approx(f[27], rel=1e-5))]
    with pytest.raises(ValueError, match="no f_level"):
        read_level_cutoffs("cpu_s = 3\n")
    with pytest.raises(ValueError, match="not a number"):
        read_level_cutoffs("f_level0_khz = 3.2.1\n")
    with pytest.raises(ValueError, match="both"):
        read_generator_cutoffs("gen_code8_level = 27\n")


def write_logs(folder, f_by_corner):
    for corner, f in f_by_corner.items():
        (folder / corner).mkdir()
        (folder / corner / "command.log").write_text(bench_log(f))


def test_table_script(tmp_path, capsys):
    f = ideal_cutoffs(21.35e3)
    write_logs(tmp_path, f)
    rtl = tmp_path / "duty_gen.sv"
    rtl.write_text(RTL.read_text())
    assert main([str(tmp_path), "--write", str(rtl)]) == 0
    output = capsys.readouterr().out
    table, _ = derive_table({corner: interpolate_levels(list(range(0, 65, 8)), values[::8])
                             for corner, values in f.items()}, margin_pct=1.5)
    assert read_sv_table(rtl.read_text()) == table
    assert "level " + " ".join(f"{level:>3}" for level in table) in output
    assert "range_low margin" in output and "tt: generator code 8 (level 27)" in output


def test_table_script_needs_every_corner(tmp_path, capsys):
    f = ideal_cutoffs(21.35e3)
    write_logs(tmp_path, {"tt": f["tt"], "ff_hot": f["ff_hot"]})
    assert main([str(tmp_path)]) == 1
    assert "ss_cold" in capsys.readouterr().err
