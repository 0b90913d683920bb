"""Table of the figures that `signoff sim` printed for each bench at the typical corner."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/okepor.limits.toml"
OWN = ROOT / "signoff/okepor.toml"
LOGS = ROOT / "build/typical"


def row_figures(*texts):
    """{bench: [figure, ...]} of the rows of each configuration text, in their order."""
    figures = {}
    for text in texts:
        for row in tomllib.loads(text).get("spec", []):
            bench, name = row["figure"].split(".", 1)
            if name not in figures.setdefault(bench, []):
                figures[bench].append(name)
    return figures


def printed(log_text, bench):
    """The 'name=value' pairs of the bench's line, as `signoff sim` prints it."""
    line = re.search(rf"(?m)^{re.escape(bench)} typical: (.*)$", log_text)
    if not line:
        raise ValueError(f"{bench}: signoff sim printed no figures at typical")
    values = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", line[1]):
        values[name] = value
    return values


def table(benches, logs=LOGS, limits_text=None):
    texts = (limits_text,) if limits_text is not None else (LIMITS.read_text(), OWN.read_text())
    figures = row_figures(*texts)
    lines = [f"{'bench':12} {'figure':14} {'typical':>12}"]
    for bench in benches:
        path = Path(logs, f"{bench}.log")
        if not path.exists():
            raise FileNotFoundError(f"{bench}: no log at {path}")
        values = printed(path.read_text(), bench)
        for name in figures.get(bench, []):
            if name not in values:
                raise ValueError(f"{bench}: figure {name} was not printed")
            lines.append(f"{bench:12} {name:14} {values[name]:>12}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1:]))
    except (OSError, ValueError, KeyError) as error:
        print(f"typical table: {error}", file=sys.stderr)
        sys.exit(1)
