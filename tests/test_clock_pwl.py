import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import clock_pwl  # noqa: E402


def points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    pairs = re.findall(r"([\d.]+)n \{vddl\*([\d.e-]+)\}", line)
    return [(float(time) * 1e-9, float(level)) for time, level in pairs]


def crossings(samples, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if (v0 < 0.5 <= v1) if rising else (v0 >= 0.5 > v1):
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "clock.inc"
    clock_pwl.main([str(path), "--periods", "5"])
    return path.read_text()


def test_clock_period_and_first_edge(written):
    rises = crossings(points(written, "vclock"), True)
    assert len(rises) == 5
    assert rises[0] == pytest.approx(10e-6 + 2.5e-9, abs=1e-12)
    assert all(later - earlier == pytest.approx(20e-6, abs=1e-12) for earlier, later in zip(rises, rises[1:]))


def test_clock_is_high_half_a_period(written):
    samples = points(written, "vclock")
    rises, falls = crossings(samples, True), crossings(samples, False)
    assert falls[0] - rises[0] == pytest.approx(10e-6, abs=1e-12)
    assert samples[-1][1] == 0.0


def test_edges_take_five_nanoseconds_in_short_segments(written):
    samples = points(written, "vclock")
    ramp = [time for time, level in samples if 0 < level < 1]
    first = [time for time in ramp if time < 11e-6]
    assert max(first) - min(first) == pytest.approx(4e-9, abs=1e-12)
    assert all(b - a <= 0.5e-9 + 1e-15 for a, b in zip(first, first[1:]))


def test_time_never_runs_backwards(written):
    times = [time for time, _ in points(written, "vclock")]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_reset_rises_once_at_25_us(written):
    assert crossings(points(written, "vreset"), True) == [pytest.approx(25e-6 + 2.5e-9, abs=1e-12)]


def test_both_sources_start_late_by_the_search_delay(written):
    for name in ("vclock", "vreset"):
        line = next(line for line in written.splitlines() if line.startswith(name))
        assert line.endswith(") td={search_delay}")


def test_clock_stops_after_the_search_by_default(tmp_path):
    path = tmp_path / "clock.inc"
    clock_pwl.main([str(path)])
    rises = crossings(points(path.read_text(), "vclock"), True)
    assert len(rises) == 32
    assert rises[-1] == pytest.approx(10e-6 + 31 * 20e-6 + 2.5e-9, abs=1e-12)


def test_one_nanosecond_steps_follow_each_rising_edge(written):
    after = [time for time, level in points(written, "vclock") if 10.005e-6 < time <= 10.020e-6 + 1e-15]
    assert len(after) == 15
    assert all(b - a == pytest.approx(1e-9, abs=1e-15) for a, b in zip(after, after[1:]))
