import pytest

from saltune import profile, spice

# A trimmed copy of the lines that ngspice 45's rusage all prints.
USAGE = """No. of Data Rows : 1125
Total elapsed time (seconds) = 12.5
Stack = 0 bytes.
Netlist loading time = 0.25
Subckt and Param expansion time = 1
Netlist parsing time = 0.25
Total iterations = 2251
Accepted timepoints = 4000
Rejected timepoints = 12
Total analysis time (seconds) = 10
Matrix load time = 6.5
Transient analysis time = 9.5
"""


def write_run(folder, name, deck, log=USAGE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(log)


def test_usage_reads_the_statistics():
    assert profile.usage(USAGE) == {"elapsed_s": 12.5, "reading_s": 0.25, "expansion_s": 1.0, "parsing_s": 0.25,
                                    "analysis_s": 10.0, "load_s": 6.5, "accepted": 4000.0}


def test_usage_without_statistics_fails():
    with pytest.raises(ValueError, match="rusage"):
        profile.usage("Total elapsed time (seconds) = 1\n")


@pytest.mark.parametrize("word, seconds", [("2.3u", 2.3e-6), ("23e-6", 23e-6), ("1u", 1e-6), ("500n", 500e-9)])
def test_stop_time_literal(tmp_path, word, seconds):
    assert profile.stop_time(f"* deck\n.control\ntran 1n {word}\n.endc\n", tmp_path) == pytest.approx(seconds)


def test_stop_time_from_times_file(tmp_path):
    (tmp_path / "times.txt").write_text("step_at = 6e-07\nstop_time = 3.6e-06\n")
    assert profile.stop_time("tran 1n $&stop_time\n", tmp_path) == pytest.approx(3.6e-6)


def test_stop_time_missing_name_fails(tmp_path):
    (tmp_path / "times.txt").write_text("step_at = 6e-07\n")
    with pytest.raises(ValueError, match="stop_time"):
        profile.stop_time("tran 1n $&stop_time\n", tmp_path)


def test_no_transient(tmp_path):
    assert profile.stop_time("ac dec 20 10 3g\n", tmp_path) is None


def test_bench_profile_sums_runs(tmp_path):
    point = tmp_path / "cutoff" / "tt_temp_27.0_vdd_1.8"
    write_run(point / "trim_code8", "trim_code8", "tran 1n 2.3u\n")
    write_run(point / "measure", "measure", "tran 1n 2.3u\n")
    write_run(point / "loop", "loop", "ac dec 40 1k 3G\n")
    (point / "command.log").write_text("f_khz = 500\ncpu_s = 41.5\n")
    found = profile.bench_profile(profile.point_folder(tmp_path, "cutoff", "tt"))
    assert found["runs"] == 3
    assert found["spice_cpu_s"] == pytest.approx(34.5)
    assert found["cpu_s"] == 41.5
    assert found["accepted"] == 8000
    assert found["periods"] == pytest.approx(46)
    table = profile.table(tmp_path, ["cutoff"])
    assert "| cutoff | 3 | 42 | 174 | 65% |" in table


def test_whole_run_sums_every_point(tmp_path):
    for point in ("tt", "ss_cold"):
        write_run(tmp_path / "hd3" / point, "run", "tran 1n 1u\n")
    assert "| hd3 | 2 | 2 | 23 |" in profile.whole_run(tmp_path, ["hd3"])
    (tmp_path / "loop").mkdir()
    with pytest.raises(ValueError, match="no point"):
        profile.whole_run(tmp_path, ["loop"])


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "hd3" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no ngspice run"):
        profile.bench_profile(tmp_path / "hd3" / "tt")


def test_two_points_of_one_corner_fail(tmp_path):
    for name in ("tt_temp_-40.0", "tt_temp_85.0"):
        (tmp_path / "cutoff" / name).mkdir(parents=True)
    with pytest.raises(ValueError, match="not one"):
        profile.point_folder(tmp_path, "cutoff", "tt")


def test_with_usage_goes_before_the_last_endc():
    deck = "* t\n.control\ntran 1n 1u\n.endc\n.end\n"
    assert spice.with_usage(deck) == "* t\n.control\ntran 1n 1u\nrusage all\n.endc\n.end\n"
    assert spice.with_usage("* t\nR1 a 0 1k\n.end\n") == "* t\nR1 a 0 1k\n.end\n"
