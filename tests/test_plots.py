import pytest

from saltune import plots


def write_code_range(folder, values):
    folder.mkdir(parents=True)
    lines = [f"f_code{code}_khz = {value}" for code, value in enumerate(values)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_code_range_plot_from_logs(tmp_path):
    run = tmp_path / "build/saltune/spec/code_range/tt_temp_27"
    write_code_range(run, [330 * 1.05 ** code for code in range(16)])
    plots.code_range(tmp_path / "build", tmp_path)
    assert (tmp_path / "code_range.png").stat().st_size > 1000


def test_code_range_plot_fails_on_a_short_log(tmp_path):
    run = tmp_path / "build/saltune/spec/code_range/tt_temp_27"
    write_code_range(run, [330, 340, 350])
    with pytest.raises(ValueError):
        plots.code_range(tmp_path / "build", tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        plots.filter_sine(tmp_path, tmp_path)
    with pytest.raises(ValueError):
        plots.code_range(tmp_path, tmp_path)
