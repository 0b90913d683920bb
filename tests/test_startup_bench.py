import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

CASES = ROOT / "tests/cases/startup"
SCRIPT = ROOT / "benches/startup.py"
LOG = (CASES / "run.log").read_text()


def instance_ports(body):
    return re.search(r"(?m)^xdut\s+(.*)\s+okepor_probe\s*$", body)[1].split()


@pytest.mark.parametrize("case", ["okepor_extracted.spice", "okepor_schematic.spice"])
def test_probe_ports_match_the_bench_instance(case):
    text = startup.bench.probe_netlist((CASES / case).read_text())
    ports = re.search(r"(?m)^\.subckt\s+okepor_probe\s+(.*)$", text)[1].split()
    assert ports == ["vdd", "vss", "reset_n", "por", "bod_n", "vn", "vp", "rst", "out"]
    assert len(instance_ports(startup.BODY)) == len(ports)
    assert instance_ports(startup.BODY)[3:] == ports[3:]


def test_deck_forces_both_taps_through_the_stated_resistance():
    assert re.search(rf"(?m)^rplus plus vp {startup.FORCING_OHMS}$", startup.BODY)
    assert re.search(rf"(?m)^rminus minus vn {startup.FORCING_OHMS}$", startup.BODY)
    # 1e-4 of at most the whole 0.75 V between the dividers' own taps stays inside the tolerance
    assert startup.FORCING_OHMS / 1e6 * 0.75 < startup.TOLERANCE < 1e-3


def test_run_log_gives_the_swing():
    values = startup.measured(LOG)
    assert values["swing"] == pytest.approx(0.867249)
    assert values["vhigh"] == pytest.approx(0.7103825)
    assert values["dlow"] == pytest.approx(-9.998138e-3)


def test_failed_measure_fails():
    with pytest.raises(startup.bench.BenchError, match="failed"):
        startup.measured((CASES / "failed_measure.log").read_text())


def test_garbled_log_fails():
    with pytest.raises(startup.bench.BenchError):
        startup.measured((CASES / "garbled.log").read_text())


def test_failed_measure_without_its_error_line_still_fails():
    text = "\n".join(line for line in (CASES / "failed_measure.log").read_text().splitlines()
                     if "outt" not in line)
    with pytest.raises(startup.bench.BenchError, match="vlow printed 0 times"):
        startup.measured(text)


def test_window_cut_at_the_end_of_the_run_fails():
    text = LOG.replace("vlow                =  5.995300e-02 from=  1.100000e-04 to=  1.200000e-04",
                       "vlow                =  5.995300e-02 from=  1.100000e-04 to=  9.000000e-05")
    with pytest.raises(startup.bench.BenchError, match="vlow averaged"):
        startup.measured(text)


def test_swing_that_does_not_follow_its_measures_fails():
    with pytest.raises(startup.bench.BenchError, match="does not follow"):
        startup.measured(LOG.replace("swing               =  8.67249e-01", "swing               =  9.12345e-01"))


def test_value_printed_twice_fails():
    line = "dhigh               =  1.000225e-02 from=  5.000000e-05 to=  6.000500e-05\n"
    with pytest.raises(startup.bench.BenchError, match="dhigh printed 2 times"):
        startup.measured(LOG + line)


def test_taps_not_held_by_the_forcing_fail():
    with pytest.raises(startup.bench.BenchError, match="forcing"):
        startup.measured(LOG.replace("dhigh               =  1.000225e-02", "dhigh               =  9.700000e-03"))


def test_timestep_too_small_fails():
    with pytest.raises(startup.bench.BenchError, match="(?i)timestep too small"):
        startup.measured("doAnalyses: TRAN:  Timestep too small; time = 6.1e-05\n" + LOG)


# the script end to end, with a stand-in for ngspice that replays a log

@pytest.fixture
def signoff_run(tmp_path):
    kit_root = tmp_path / "pdk"
    (kit_root / "ihp-sg13g2/libs.tech/ngspice/models").mkdir(parents=True)
    (kit_root / "ihp-sg13g2/libs.tech/ngspice/osdi").mkdir(parents=True)
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text('#!/bin/sh\ncat "$REPLAYED_LOG"\nexit "$REPLAYED_STATUS"\n')
    stand_in.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n")
    run = tmp_path / "run"
    run.mkdir()

    def start(log, status=0):
        environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(kit_root),
                           SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "okepor_extracted.spice"),
                           SIGNOFF_DIR=str(run), REPLAYED_LOG=str(log), REPLAYED_STATUS=str(status))
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=60)
        return done, run / "startup"

    return start


def test_script_prints_the_swing_of_a_good_run(signoff_run):
    done, folder = signoff_run(CASES / "run.log")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"(?m)^swing = (\S+)$", done.stdout) == ["0.867249"]
    assert ".subckt okepor_probe vdd vss reset_n por bod_n vn vp rst out" in (folder / "probe.spice").read_text()
    deck = (folder / "startup.sp").read_text()
    assert deck.startswith("* okepor comparator start-up")
    assert ".include header.sp\n.include probe.spice\n" in deck
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("log, status", [("failed_measure.log", 0), ("garbled.log", 0), ("run.log", 1)])
def test_script_fails_without_a_figure(signoff_run, log, status):
    done, _ = signoff_run(CASES / log, status)
    assert done.returncode == 1
    assert "swing" not in done.stdout
    assert done.stderr.startswith("startup:")
