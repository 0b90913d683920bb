import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bod_ripple  # noqa: E402


def test_committed_ripple_is_the_generators():
    assert bod_ripple.committed(bod_ripple.DECK.read_text()) == bod_ripple.block()


def test_ripple_stays_inside_its_amplitude_and_starts_flat():
    points = bod_ripple.points()
    assert points[:2] == [(0.0, 0.0), (bod_ripple.START, 0.0)]
    assert all(abs(value) <= bod_ripple.AMPLITUDE for _, value in points)
    assert bod_ripple.STOP - bod_ripple.INTERVAL < points[-1][0] <= bod_ripple.STOP
    assert max(abs(value) for _, value in points) > 0.9 * bod_ripple.AMPLITUDE


def test_ripple_times_rise():
    times = [time for time, _ in bod_ripple.points()]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_ripple_source_sits_in_series_with_the_ramp():
    deck = bod_ripple.DECK.read_text()
    assert re.search(r"(?m)^vrise rise 0 pwl\(", deck)
    assert re.search(r"(?m)^bturn ramp rise v=", deck)
    assert re.search(r"(?m)^vripple src ramp pwl\(", deck)
    assert re.search(r"(?m)^rsupply src vdd 10$", deck)


def test_deck_without_a_generated_part_fails():
    with pytest.raises(ValueError, match="0 generated parts"):
        bod_ripple.committed("* okepor\n.end\n")
