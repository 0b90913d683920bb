"""ngspice on the IHP SG13G2 kit for the characterisation runs outside signoff."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0


TYPICAL = Corner("typical")
SLOW = Corner("slow", "ss", "wcs", "wcs", -40.0)
FAST = Corner("fast", "ff", "bcs", "bcs", 105.0)
SLOW_RLOW = Corner("slow_rlow", "ss", "bcs", "bcs")
FAST_RHIGH = Corner("fast_rhigh", "ff", "wcs", "wcs")
CORNERS = {corner.name: corner for corner in (TYPICAL, SLOW, FAST)}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold the ihp-sg13g2 kit ({root!r})")
    return root


def header(corner, mismatch=False):
    """Model sections of the corner, as signoff loads them."""
    folder = f"{pdk_root()}/{MODELS}"
    end = "_mismatch" if mismatch else ""
    sections = {
        "MOSlv": f"mos_{corner.process}{end}",
        "RES": f"res_{corner.res}{end}",
        "CAP": f"cap_{corner.cap}{end}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".temp {corner.temp}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted(Path(pdk_root(), OSDI).glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(deck, folder=None, timeout=600):
    """Run one deck in batch mode in a folder of its own; return its standard output."""
    owned = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix="okepor-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small",
                                                 result.stdout + result.stderr)
    if failed:
        raise SimulationError(f"ngspice failed in {folder}:\n{(result.stdout + result.stderr)[-2000:]}")
    if owned:
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    return result.stdout


def figures(text):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M):
        found[name.lower()] = float(value)
    return found


def circuit(name):
    return (ROOT / "circuits" / f"{name}.spice").read_text()
