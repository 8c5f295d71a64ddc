import numpy as np
import pytest

from saltune import sheetplots


def write_samples(folder, offsets, cm=None):
    for number, offset in enumerate(offsets, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        common = cm[number - 1] if cm else 1.0
        (run / "command.log").write_text(f"gain_db = 6.0\noffset_mv = {offset}\ncm_offset_mv = {common}\n")


def test_statistics_known_answer():
    stats = sheetplots.statistics([1.0, 2.0, 3.0, 4.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


@pytest.mark.parametrize("values, worst", [([0.5, -3.0, 2.0], -3.0), ([-0.5, 3.0, -2.0], 3.0)])
def test_worst_is_the_largest_magnitude_in_either_order(values, worst):
    assert sheetplots.statistics(values)["worst"] == worst
    assert sheetplots.statistics(values[::-1])["worst"] == worst


def test_offset_table_refers_to_the_input(tmp_path):
    write_samples(tmp_path, [2.0, -4.0, 6.0])
    table = sheetplots.offset_table(tmp_path, expected=3)
    rows = {line.split("|")[1].strip(): line.split("|") for line in table.splitlines() if line.startswith("| d")}
    assert float(rows["differential output offset"][2]) == pytest.approx(4 / 3, rel=1e-3)
    assert float(rows["differential offset, input-referred"][2]) == pytest.approx(2 / 3, rel=1e-3)
    assert float(rows["differential offset, input-referred"][4]) == pytest.approx(3.0)
    assert rows["differential output offset"][5].strip() == "3"


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(ValueError):
        sheetplots.sample_figures(tmp_path)
    write_samples(tmp_path / "short", [1.0, 2.0])
    with pytest.raises(ValueError):
        sheetplots.offset_table(tmp_path / "short", expected=30)
    write_samples(tmp_path / "garbled", [1.0, 2.0])
    (tmp_path / "garbled/tt_sample_2/command.log").write_text("offset_mv = nan mV\n")
    with pytest.raises(ValueError):
        sheetplots.sample_figures(tmp_path / "garbled")


def test_step_plot(tmp_path):
    time = np.linspace(0, 3e-6, 301)
    vin = np.where(time > 0.6e-6, 0.2, 0.0)
    record = tmp_path / "filter.txt"
    lines = ["time vin vout"] + [f"{t:.6e} {a:.6e} {2 * a:.6e}" for t, a in zip(time, vin)]
    record.write_text("\n".join(lines) + "\n")
    sheetplots.step_plot(record, tmp_path / "step.png", "test run")
    assert (tmp_path / "step.png").stat().st_size > 1000
    with pytest.raises(ValueError):
        sheetplots.step_plot(tmp_path / "none.txt", tmp_path / "none.png", "test run")
