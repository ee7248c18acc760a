import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))
import clock  # noqa: E402


def test_committed_clock_is_the_generators():
    assert (BENCH / "clock.spice").read_text() == clock.text()


def test_corners_known_answer():
    points = clock.corners(cycles=2)
    assert points == [(0.0, "0"), (0.2, "{vdd}"), (10.0, "{vdd}"), (10.2, "0"), (20.0, "0"),
                      (20.2, "{vdd}"), (30.0, "{vdd}"), (30.2, "0"), (40.0, "0")]


def test_corners_rise_in_time_order():
    times = [time for time, _ in clock.corners()]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert times[-1] == pytest.approx(clock.CYCLES * clock.PERIOD_NS)


def test_clock_is_shifted_to_the_release():
    assert "td={trel+20n}" in clock.text(cycles=1)


@pytest.mark.parametrize("cycles, edge", [(0, 0.2), (2, 0.0), (2, 10.0)])
def test_impossible_clock_fails(cycles, edge):
    with pytest.raises(ValueError):
        clock.corners(cycles=cycles, edge=edge)


def test_extra_argument_fails(tmp_path):
    assert clock.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 2
