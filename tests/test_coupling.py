import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "coupling"
SMALL = str(CASES / "small.spice")
SCRIPT = Path(__file__).resolve().parent.parent / "design" / "coupling.py"


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def run(capsys, netlist, taps, swinging):
    status = coupling.main([netlist, "--taps", taps, "--swinging", swinging])
    return status, figures(capsys.readouterr().out)


@pytest.mark.parametrize("text, farads", [
    ("7.12675e-15", 7.12675e-15), ("2f", 2e-15), ("0.3fF", 0.3e-15), ("250a", 250e-18),
    ("0.0006p", 0.6e-15), ("1.5E-15", 1.5e-15), ("3", 3.0), ("2meg", 2e6),
])
def test_value_forms(text, farads):
    assert coupling.farads(text) == pytest.approx(farads, rel=1e-9)


@pytest.mark.parametrize("text", ["1.5e-1x5", "f", "2q", "1.2.3f", ""])
def test_unparsable_value_fails(text):
    with pytest.raises(coupling.NetlistError):
        coupling.farads(text)


def test_pairs_are_summed_in_both_orders(capsys):
    status, found = run(capsys, SMALL, "vp,vn,vb", "rst,bod")
    assert status == 0
    assert float(found["rst_to_vp_ff"]) == pytest.approx(9.127, abs=1e-3)
    assert float(found["rst_to_vn_ff"]) == pytest.approx(0.300, abs=1e-3)
    assert float(found["rst_to_vb_ff"]) == 0
    assert float(found["bod_to_vp_ff"]) == pytest.approx(0.600, abs=1e-3)
    assert float(found["bod_to_vn_ff"]) == pytest.approx(0.250, abs=1e-3)
    assert float(found["bod_to_vb_ff"]) == pytest.approx(1.500, abs=1e-3)
    assert found["largest_pair"] == "rst_to_vp"
    assert float(found["largest_ff"]) == pytest.approx(9.127, abs=1e-3)


def test_rails_and_self_loops_stay_out(capsys):
    _, found = run(capsys, SMALL, "vp,vn", "rst")
    assert set(found) == {"rst_to_vp_ff", "rst_to_vn_ff", "largest_pair", "largest_ff"}


@pytest.mark.parametrize("taps, swinging", [("vp,vn,vb", "bod"), ("vb,vn,vp", "bod"), ("vn,vp,vb", "bod")])
def test_largest_whatever_the_order(capsys, taps, swinging):
    _, found = run(capsys, SMALL, taps, swinging)
    assert found["largest_pair"] == "bod_to_vb"
    assert float(found["largest_ff"]) == pytest.approx(1.500, abs=1e-3)


@pytest.mark.parametrize("swinging", ["rst,bod", "bod,rst"])
def test_largest_across_swinging_nets(capsys, swinging):
    _, found = run(capsys, SMALL, "vn,vb", swinging)
    assert found["largest_pair"] == "bod_to_vb"
    _, found = run(capsys, SMALL, "vn", swinging)
    assert found["largest_pair"] == "rst_to_vn"
    assert float(found["largest_ff"]) == pytest.approx(0.300, abs=1e-3)


def test_garbled_netlist_fails(capsys):
    status = coupling.main([str(CASES / "garbled.spice"), "--taps", "vp", "--swinging", "rst"])
    assert status != 0
    assert "1.5e-1x5" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "okepor.spice"), "--taps", "vp",
                             "--swinging", "rst"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("taps, swinging", [("vp,vq", "rst"), ("vp", "rst,nor")])
def test_absent_net_fails(capsys, taps, swinging):
    status = coupling.main([SMALL, "--taps", taps, "--swinging", swinging])
    assert status != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not in" in captured.err


def test_net_only_on_a_device_is_present(capsys):
    status, found = run(capsys, SMALL, "vp", "reset_n")
    assert status == 0
    assert float(found["reset_n_to_vp_ff"]) == 0
