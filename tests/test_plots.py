import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
RUN = "plot test inputs, tests/cases/plots"


def copy_cases(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "model")
    shutil.copytree(CASES / "brownout", tmp_path / "brownout")
    return tmp_path / "model", tmp_path / "brownout" / "typical"


def draw(models, brownout, out, run=RUN):
    return plots.draw(run, models, brownout, out)


def edit_record(models, corner, change):
    path = models / corner / "model.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def test_draws_every_plot(tmp_path):
    written = draw(CASES / "model", CASES / "brownout" / "typical", tmp_path)
    assert [path.name for path in written] == ["trip_temperature.png", "trip_ramp.png", "brownout.png"]
    for path in written:
        assert path.is_file()
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size > 1000


def test_command_line(tmp_path):
    code = plots.main(["--run", RUN, "--models", str(CASES / "model"),
                       "--brownout", str(CASES / "brownout" / "typical"),
                       "--out", str(tmp_path)])
    assert code == 0
    assert (tmp_path / "trip_ramp.png").stat().st_size > 0


def test_run_is_required(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--out", str(tmp_path)])
    with pytest.raises(plots.PlotError, match="--run"):
        draw(CASES / "model", CASES / "brownout" / "typical", tmp_path, run=" ")


def test_missing_model_record_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    (models / "slow" / "model.json").unlink()
    with pytest.raises(plots.PlotError, match="no model record"):
        draw(models, brownout, tmp_path / "out")
    assert not (tmp_path / "out" / "trip_temperature.png").exists()


def test_garbled_model_record_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    path = models / "fast" / "model.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(plots.PlotError, match="not a JSON record"):
        draw(models, brownout, tmp_path / "out")


def test_model_record_without_coefficient_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    edit_record(models, "typical", lambda record: record["model"].pop("lag"))
    with pytest.raises(plots.PlotError, match="model has no lag"):
        draw(models, brownout, tmp_path / "out")


def test_model_record_of_another_corner_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    shutil.copy(models / "fast" / "model.json", models / "slow" / "model.json")
    with pytest.raises(plots.PlotError, match="expected 'slow'"):
        draw(models, brownout, tmp_path / "out")


def test_garbled_point_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    edit_record(models, "typical", lambda record: record["whole_detector_v"].update({"27 1ms": 0.9}))
    with pytest.raises(plots.PlotError, match="'27 1ms'"):
        draw(models, brownout, tmp_path / "out")


def test_missing_waveform_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    (brownout / "brownout.dat").unlink()
    with pytest.raises(plots.PlotError, match="no brown-out waveform"):
        draw(models, brownout, tmp_path / "out")


def test_garbled_waveform_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    path = brownout / "brownout.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + "  nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="line 6"):
        draw(models, brownout, tmp_path / "out")


def test_waveform_without_header_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    path = brownout / "brownout.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(plots.PlotError, match="first line"):
        draw(models, brownout, tmp_path / "out")


def test_model_record_without_fit_temperatures_fails(tmp_path):
    models, brownout = copy_cases(tmp_path)
    edit_record(models, "slow", lambda record: record.pop("fit_temperatures"))
    with pytest.raises(plots.PlotError, match="no 'fit_temperatures'"):
        draw(models, brownout, tmp_path / "out")
    edit_record(models, "slow", lambda record: record.update(fit_temperatures=["cold"]))
    with pytest.raises(plots.PlotError, match="not a list of numbers"):
        draw(models, brownout, tmp_path / "out")
