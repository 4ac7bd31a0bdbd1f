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


def test_edges_take_five_nanoseconds(written):
    samples = points(written, "vclock")
    first_rise = [time for time, level in samples if 10e-6 <= time <= 10.005e-6 + 1e-15]
    first_fall = [time for time, level in samples if 20e-6 <= time <= 20.005e-6 + 1e-15]
    assert max(first_rise) - min(first_rise) == pytest.approx(5e-9, abs=1e-12)
    assert max(first_fall) - min(first_fall) == pytest.approx(5e-9, abs=1e-12)


def level_at(samples, time):
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(time)


def test_short_segments_where_the_clock_buffer_switches(written):
    samples = points(written, "vclock")
    for start, low, high in ((10e-6, 0.55, 0.75), (20e-6, 0.3, 0.5)):
        corners = [time for time, _ in samples if start <= time <= start + 5e-9 + 1e-15]
        window = [time for time in corners if low <= level_at(samples, time) <= high]
        assert window, start
        inside = [time for time in corners if min(window) - 0.5e-9 - 1e-15 <= time <= max(window) + 0.5e-9 + 1e-15]
        assert all(b - a <= 0.5e-9 + 1e-15 for a, b in zip(inside, inside[1:]))


def test_edges_are_straight_lines(written):
    samples = points(written, "vclock")
    for start, rising in ((10e-6, True), (20e-6, False)):
        for time, level in samples:
            if start <= time <= start + 5e-9 + 1e-15:
                share = (time - start) / 5e-9
                assert level == pytest.approx(share if rising else 1 - share, abs=1e-6)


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


def test_no_corners_between_edges(written):
    samples = points(written, "vclock")
    between = [time for time, _ in samples if 10.005e-6 + 1e-15 < time < 20e-6 - 1e-15]
    assert between == []


def test_enough_rising_edges_after_reset_for_a_search(tmp_path):
    path = tmp_path / "clock.inc"
    clock_pwl.main([str(path)])
    text = path.read_text()
    reset = crossings(points(text, "vreset"), True)[0]
    rises = [time for time in crossings(points(text, "vclock"), True) if time > reset]
    assert len(rises) >= 31
    assert rises[0] - reset > 2e-6
