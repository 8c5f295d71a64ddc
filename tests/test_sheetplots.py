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


def test_response_rows(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("corner,code,frequency_hz,gain_db\ntt,8,50000,6.0\ntt,8,100000,5.99\nss_cold,0,50000,5.9\n")
    curves = sheetplots.read_response(path)
    assert curves[("tt", 8)] == ([50000.0, 100000.0], [6.0, 5.99])
    assert curves[("ss_cold", 0)] == ([50000.0], [5.9])


@pytest.mark.parametrize("text", ["", "corner,code,frequency_hz,gain_db\n",
                                  "corner,code,frequency_hz,gain_db\ntt,8,5e4\n",
                                  "corner,code,frequency_hz,gain_db\ntt,8,-5e4,6.0\n",
                                  "freq,gain\n1,2\n"])
def test_response_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "response.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        sheetplots.read_response(path)


def test_transistor_points(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 8\ngain_100k_db = 5.995\ngain_500k_db = 2.98\nother = 1\n")
    assert sheetplots.transistor_points(log) == (8, {100e3: 5.995, 500e3: 2.98})
    log.write_text("code = 8\ngain_100k_db = 5.995\n")
    with pytest.raises(ValueError):
        sheetplots.transistor_points(log)
