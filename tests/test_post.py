import numpy as np
import pytest

from saltune import post


def write_run(folder, time, waves, times):
    columns = [time] + [waves.get(name, np.zeros_like(time)) for name in post.WAVES]
    rows = np.column_stack(columns)
    lines = [" ".join(["time", *post.WAVES])] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "filter.txt").write_text("\n".join(lines) + "\n")
    (folder / "times.txt").write_text("".join(f"{name} = {value:g}\n" for name, value in times.items()))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().splitlines()}


def step_run(folder, gain, cm=0.002):
    time = np.linspace(0, 3.6e-6, 3601)
    vin = np.where(time > 0.6e-6, 0.2, 0.0)
    write_run(folder, time, {"vin": vin, "vout": gain * vin, "cmout": np.full_like(time, cm),
                             "stup1": 0.08 + 0.01 * (time > 2e-6), "stup2": np.full_like(time, 0.07)},
              {"step_at": 0.6e-6, "stop_time": 3.6e-6})


def test_filter_step_reads_gain_offsets_and_peaks(tmp_path, capsys):
    step_run(tmp_path, 2.0)
    post.filter_step(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert found["cm_offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["stup_int1_max_v"] == pytest.approx(0.09)
    assert found["stup_int2_max_v"] == pytest.approx(0.07)


def test_filter_step_fails_on_an_inverted_output(tmp_path):
    step_run(tmp_path, -2.0)
    with pytest.raises(ValueError, match="against the input"):
        post.filter_step(tmp_path)


def test_hd3_reads_a_known_third_harmonic(tmp_path, capsys):
    frequency, start = 125e3, 5e-6
    time = np.linspace(0, start + 1 / frequency, 200001)
    phase = 2 * np.pi * frequency * time
    write_run(tmp_path, time, {"vin": 0.2 * np.sin(phase) + 2e-5 * np.sin(3 * phase),
                               "vout": 0.4 * np.sin(phase) + 4e-4 * np.sin(3 * phase)},
              {"frequency": frequency, "window_start": start, "stop_time": start + 1 / frequency})
    post.hd3(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert found["input_hd3_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert found["out_amplitude_v"] == pytest.approx(0.4, rel=1e-3)


def test_startup_settles_when_the_output_comes_back(tmp_path, capsys):
    time = np.linspace(0, 8e-6, 8001)
    write_run(tmp_path, time, {"vout": np.where(time < 2e-6, 0.1, 0.0)}, {"ramp_start": 0.1e-6, "stop_time": 8e-6})
    post.startup(tmp_path)
    # the period average, stamped at its centre, is under 10 mV from 40 ns after the drop
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1.94, abs=0.005)


def test_restart_fails_on_a_latched_output(tmp_path):
    time = np.linspace(0, 8.5e-6, 8501)
    write_run(tmp_path, time, {"cmout": np.where(time > 2.5e-6, 0.3, 0.0)},
              {"hold_at": 0.5e-6, "release_at": 2.5e-6, "stop_time": 8.5e-6})
    with pytest.raises(ValueError, match="from its common mode"):
        post.restart(tmp_path)


def test_restart_needs_its_times(tmp_path):
    time = np.linspace(0, 8.5e-6, 8501)
    write_run(tmp_path, time, {}, {"hold_at": 0.5e-6, "stop_time": 8.5e-6})
    with pytest.raises(ValueError, match="release_at"):
        post.restart(tmp_path)


def test_read_times_fails_on_a_garbled_line(tmp_path):
    (tmp_path / "times.txt").write_text("step_at = 6E-07\nstop_time = oops\n")
    with pytest.raises(ValueError, match=":2:"):
        post.read_times(tmp_path / "times.txt")


def test_missing_waveforms_fail(tmp_path, capsys):
    (tmp_path / "times.txt").write_text("step_at = 6E-07\nstop_time = 3.6E-06\n")
    assert post.main(["filter_step", str(tmp_path)]) == 1
    assert "no wrdata file" in capsys.readouterr().err


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["hd3"])
