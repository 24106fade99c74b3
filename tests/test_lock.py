# Band search and locked control voltage
import pytest

from tdcbench import lock


class Corner:
    name = "tt"
    vdd = 1.2


def law(vtune, band):
    """Four elements: all bands meet at the short end, band 3 reaches furthest."""
    return 300.0 + (0.9 - vtune) * (60.0 + 110.0 * band)


def fake_line(monkeypatch, delay_law):
    calls = []

    def delay(corner, vtune, tag, band=3):
        calls.append((vtune, band))
        return delay_law(vtune, band)

    monkeypatch.setattr(lock, "line_delay", delay)
    return calls


def test_picks_the_band_and_finds_400_ps_inside_the_window(monkeypatch):
    calls = fake_line(monkeypatch, law)
    band, vtune, _ = lock.locked_point(Corner())
    print(f"band {band}, vtune {vtune:.4f} V")
    assert band == 2
    assert law(vtune, band) == pytest.approx(400.0, abs=0.3)
    assert len(calls) <= lock.RUNS
    low, high = lock.WINDOW_V["tt"]
    assert all(low <= vtune <= high for vtune, _ in calls)


def test_locked_vtune_keeps_three_values(monkeypatch):
    fake_line(monkeypatch, law)
    vtune, band, middle = lock.locked_vtune(Corner())
    assert band == 2
    assert middle == pytest.approx(law(0.605, 2))
    assert law(vtune, band) == pytest.approx(400.0, abs=0.3)


def test_a_line_that_cannot_reach_fails(monkeypatch):
    fake_line(monkeypatch, lambda vtune, band: 300.0 + 20.0 * band)
    with pytest.raises(SystemExit):
        lock.locked_point(Corner())


def test_a_line_too_long_everywhere_fails(monkeypatch):
    fake_line(monkeypatch, lambda vtune, band: 500.0 + 100.0 * band)
    with pytest.raises(SystemExit):
        lock.locked_point(Corner())


def test_a_dead_line_reads_as_too_long(monkeypatch):
    fake_line(monkeypatch, lambda vtune, band: float("inf") if band == 3 else law(vtune, band))
    band, vtune, _ = lock.locked_point(Corner())
    assert band == 2
    assert law(vtune, band) == pytest.approx(400.0, abs=0.3)


def test_unknown_corner_fails(monkeypatch):
    fake_line(monkeypatch, law)

    class Other(Corner):
        name = "sf"

    with pytest.raises(SystemExit):
        lock.locked_point(Other())


def test_unpaired_pulses_fail(monkeypatch):
    monkeypatch.setattr(lock.sim, "deck_body", lambda path, params: "")
    monkeypatch.setattr(lock.sim, "run", lambda corner, name, body: "line_ps = -1.443500e+02\n")
    with pytest.raises(SystemExit):
        lock.line_delay(Corner(), 0.07, "step")
    monkeypatch.setattr(lock.sim, "run", lambda corner, name, body: "line_ps = 4.0e+02\n")
    assert lock.line_delay(Corner(), 0.07, "step") == 400.0
