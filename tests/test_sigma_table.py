import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import sigma_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sigma_table" / "spec"


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    return tmp_path / "spec"


def table(spec):
    return {row["temperature"]: row for row in sigma_table.rows(spec / "trip", spec / "model")}


def edit_record(spec, change):
    path = spec / "model" / "typical" / "model.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


# chi-square

def test_chi_square_quantiles_of_known_values():
    assert sigma_table.chi_square_quantile(0.975, 29) == pytest.approx(45.7223, abs=1e-3)
    assert sigma_table.chi_square_quantile(0.025, 29) == pytest.approx(16.0471, abs=1e-3)
    assert sigma_table.chi_square_quantile(0.95, 1) == pytest.approx(3.8415, abs=1e-3)
    assert sigma_table.chi_square_quantile(0.5, 2) == pytest.approx(2 * math.log(2), abs=1e-9)


def test_sampling_range_of_thirty_samples():
    low, high = sigma_table.sampling_range(30)
    assert low == pytest.approx(0.7439, abs=1e-4)
    assert high == pytest.approx(1.2556, abs=1e-4)
    narrower = sigma_table.sampling_range(120)
    assert low < narrower[0] < 1 < narrower[1] < high


def test_chi_square_of_nonsense_fails():
    with pytest.raises(sigma_table.TableError):
        sigma_table.chi_square_quantile(1.0, 29)
    with pytest.raises(sigma_table.TableError):
        sigma_table.sampling_range(1)


# the table

def test_known_sigmas_and_seed_by_seed_differences():
    rows = table(CASES)
    assert sorted(rows) == [-40.0, 27.0, 105.0]
    for row in rows.values():
        assert row["corner"] == "typical" and row["count"] == 5
        assert row["transistors"] == pytest.approx(math.sqrt(2.5) * 1e-3, rel=1e-6)
        assert row["model"] == pytest.approx(math.sqrt(2.5) * 1e-3, rel=1e-6)
        assert row["mean"] == pytest.approx(0.2e-3, abs=1e-9)
        assert row["spread"] == pytest.approx(0.0, abs=1e-9)
        assert row["worst"] == pytest.approx(0.2e-3, abs=1e-9)


def test_model_draws_swapped_in_sign_show_seed_by_seed(tmp_path):
    spec = copy_cases(tmp_path)

    def mirror(record):
        draw = record["draws"]["27"]["trip_1ms_v"]
        centre = sum(draw) / len(draw)
        record["draws"]["27"]["trip_1ms_v"] = [2 * centre - value for value in draw]

    edit_record(spec, mirror)
    row = table(spec)[27.0]
    assert row["model"] == pytest.approx(row["transistors"], rel=1e-6)
    assert abs(row["worst"]) == pytest.approx(4.2e-3, abs=1e-9)
    assert row["spread"] > 2e-3


def test_worst_difference_whichever_sign_and_order(tmp_path):
    for first, second in ((-0.5e-3, 0.3e-3), (0.3e-3, -0.5e-3)):
        spec = copy_cases(tmp_path / f"{first:g}")

        def shift(record):
            draw = record["draws"]["105"]["trip_1ms_v"]
            draw[0] += first - 0.2e-3
            draw[1] += second - 0.2e-3

        edit_record(spec, shift)
        assert table(spec)[105.0]["worst"] == pytest.approx(-0.5e-3, abs=1e-9)


def test_transistor_sigma_doubled(tmp_path):
    spec = copy_cases(tmp_path)
    for log in (spec / "trip").glob("typical_temp_-40_sample_*/run.log"):
        text = log.read_text()
        value = float(text.split("rise_v              =")[1].split()[0])
        log.write_text(text.replace(f"{value:.6e}", f"{2 * value - 0.899:.6e}"))
    row = table(spec)[-40.0]
    assert row["transistors"] == pytest.approx(2 * math.sqrt(2.5) * 1e-3, rel=1e-5)
    assert row["model"] / row["transistors"] == pytest.approx(0.5, rel=1e-5)


def test_printed_table_and_command_line(capsys):
    assert sigma_table.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    assert "| typical | 27 | 1.581 (0.95 to 4.54) | 1.581 (0.95 to 4.54) | 1.000 | 5 | +0.200 / 0.000 / +0.200 |" in out
    assert "between 0.348 and 1.669 times" in out


def test_missing_sample_fails(tmp_path):
    spec = copy_cases(tmp_path)
    shutil.rmtree(spec / "trip" / "typical_temp_27_sample_3")
    with pytest.raises(sigma_table.TableError, match="not the model's seeds"):
        table(spec)


def test_run_without_log_fails(tmp_path):
    spec = copy_cases(tmp_path)
    (spec / "trip" / "typical_temp_27_sample_3" / "run.log").unlink()
    with pytest.raises(sigma_table.TableError, match="no run.log"):
        table(spec)


def test_garbled_and_aborted_runs_fail(tmp_path):
    spec = copy_cases(tmp_path)
    log = spec / "trip" / "typical_temp_27_sample_2" / "run.log"
    log.write_text(log.read_text().replace("e-01", "e-0x"))
    with pytest.raises(sigma_table.TableError, match="not a number"):
        table(spec)
    log.write_text("doAnalyses: TRAN:  Timestep too small\nrise_v = 9.0e-01\n")
    with pytest.raises(sigma_table.TableError, match="failed"):
        table(spec)
    log.write_text("rise_v = 9.0e-01\nrise_v = 9.1e-01\n")
    with pytest.raises(sigma_table.TableError, match="2 times"):
        table(spec)


def test_missing_or_garbled_model_record_fails(tmp_path):
    spec = copy_cases(tmp_path)
    path = spec / "model" / "typical" / "model.json"
    path.write_text(path.read_text()[:100])
    with pytest.raises(sigma_table.TableError, match="not a model record"):
        table(spec)
    path.unlink()
    with pytest.raises(sigma_table.TableError, match="no model record"):
        table(spec)


def test_model_record_of_another_corner_or_short_draws_fails(tmp_path):
    spec = copy_cases(tmp_path)
    edit_record(spec, lambda record: record.update(corner="fast"))
    with pytest.raises(sigma_table.TableError, match="expected 'typical'"):
        table(spec)
    edit_record(spec, lambda record: record.update(corner="typical"))
    edit_record(spec, lambda record: record["draws"]["27"]["trip_1ms_v"].pop())
    with pytest.raises(sigma_table.TableError, match="do not match the seeds"):
        table(spec)


def test_no_runs_fails(tmp_path, capsys):
    (tmp_path / "trip").mkdir()
    with pytest.raises(sigma_table.TableError, match="no sample runs"):
        sigma_table.rows(tmp_path / "trip", CASES / "model")
    assert sigma_table.main([str(tmp_path / "absent")]) == 1
    assert "no trip runs" in capsys.readouterr().err
