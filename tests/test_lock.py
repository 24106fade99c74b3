# Bracketing search for the locked control voltage
import pytest

from tdcbench import lock


class Corner:
    vdd = 1.2


def fake_line(monkeypatch, law):
    calls = []

    def delay(corner, vtune, tag):
        calls.append(vtune)
        return law(vtune)

    monkeypatch.setattr(lock, "line_delay", delay)
    return calls


def test_finds_the_400_ps_point_of_a_curved_law(monkeypatch):
    calls = fake_line(monkeypatch, lambda v: 600.0 - 300.0 * v + 40.0 * v * v)
    vtune, shortest, longest = lock.locked_vtune(Corner())
    assert 600.0 - 300.0 * vtune + 40.0 * vtune ** 2 == pytest.approx(400.0, abs=0.3)
    assert (shortest, longest) == (pytest.approx(600 - 270 + 32.4), pytest.approx(600 - 90 + 3.6))
    assert len(calls) <= 5
    assert min(calls) == pytest.approx(0.3) and max(calls) == pytest.approx(0.9)


def test_law_the_other_way_round_is_not_found(monkeypatch):
    fake_line(monkeypatch, lambda v: 200.0 + 300.0 * v)
    with pytest.raises(SystemExit):
        lock.locked_vtune(Corner())


def test_line_that_cannot_reach_fails(monkeypatch):
    fake_line(monkeypatch, lambda v: 380.0 - 100.0 * v)
    with pytest.raises(SystemExit):
        lock.locked_vtune(Corner())


def test_a_dead_line_at_the_long_end_is_bisected(monkeypatch):
    fake_line(monkeypatch, lambda v: float("inf") if v < 0.4 else 520.0 - 200.0 * v)
    vtune, shortest, longest = lock.locked_vtune(Corner())
    assert 520.0 - 200.0 * vtune == pytest.approx(400.0, abs=0.5)
    assert longest == float("inf")


def test_a_dead_line_at_the_short_end_fails(monkeypatch):
    fake_line(monkeypatch, lambda v: float("inf"))
    with pytest.raises(SystemExit):
        lock.locked_vtune(Corner())


def test_unpaired_pulses_fail(monkeypatch):
    monkeypatch.setattr(lock.sim, "deck_body", lambda path, params: "")
    monkeypatch.setattr(lock.sim, "run", lambda corner, name, body: "line_ps = -1.443500e+02\n")
    with pytest.raises(SystemExit):
        lock.line_delay(Corner(), 0.07, "step")
    monkeypatch.setattr(lock.sim, "run", lambda corner, name, body: "line_ps = 4.0e+02\n")
    assert lock.line_delay(Corner(), 0.07, "step") == 400.0
