# Conversion judging on a synthetic ring, one-shots and logic outputs
import numpy as np
import pytest

from tdcbench import judge

VDD = 1.2
STEP = 1e-12
T_START = 2.5e-9
T_RING = T_START + 60e-12
ELEMENT = 100e-12
# Accepted STOP to fine START, matched by R to fine STOP
MATCHED = 60e-12
OFFSET = -5
STOPS = (1.7e-9, 21.67e-9)
# Ring edges and fine counts of the two hits: R = edge 19 with n = 13, R = edge 219 with n = 15
EDGES = (19, 219)
COUNTS = ((3, (1, 0, 0)), (3, (1, 1, 1)))
CODES = (8 * 19 - 13 - OFFSET, 8 * 219 - 15 - OFFSET)
VALID = (11e-9, 30e-9)

time = np.arange(0, 35e-9, STEP)


def pulses(starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def edge_time(q):
    return T_RING + (q - 1) * ELEMENT


def ring():
    last = int((time[-1] - T_RING) / ELEMENT)
    return time, [pulses([edge_time(q) for q in range(phase, last, 4)], 150e-12) for phase in (1, 2, 3, 4)]


def one_shots(sign=1):
    accepted = [T_START + stop + 50e-12 for stop in STOPS]
    fine_start = [time + MATCHED for time in accepted]
    fine_stop = [edge_time(q) + sign * MATCHED for q in EDGES]
    return (time, pulses(accepted, 2e-9), pulses(fine_start, 2e-9), pulses(fine_stop, 2e-9))


def pins(supply=1e-3):
    start = pulses([T_START], 3e-9)
    stop = pulses([T_START + stop for stop in STOPS], 2e-9)
    current = np.where(time >= T_START, supply, 0.0)
    return (time, start, stop, current)


def logic(codes=CODES, errors=(0, 0)):
    """Logic outputs: each code word, valid flags (the first rising twice), error flags, fine count bits."""
    changes = {}
    for index, code in enumerate(codes):
        for bit in range(13):
            changes[f"code{index}_{bit}"] = [(0.0, "0"), (VALID[index] - 1e-9, str((code >> bit) & 1))]
        changes[f"error{index}"] = [(0.0, "0"), (VALID[index] - 1e-9, str(errors[index]))]
    changes["valid0"] = [(0.0, "0"), (VALID[0] - 1e-9, "1"), (VALID[0] - 0.5e-9, "0"), (VALID[0], "1")]
    changes["valid1"] = [(0.0, "0"), (VALID[1], "1")]
    # Before the first hit's last rise the count still reads n = 12
    laps, first_pattern = COUNTS[0]
    _, second_pattern = COUNTS[1]
    for bit in range(3):
        changes[f"d_laps{bit}"] = [(0.0, str((laps >> bit) & 1))]
    for bit in (1, 2, 3):
        changes[f"d_pat{bit}"] = [(0.0, "0"), (VALID[0] - 0.2e-9, str(first_pattern[bit - 1])),
                                  (VALID[1] - 0.2e-9, str(second_pattern[bit - 1]))]
    return changes


def run(changes=None, shots=None, supply=1e-3):
    return judge.judge(changes or logic(), pins(supply), ring(), shots or one_shots(), len(STOPS), OFFSET, VDD)


def test_two_hits_read_at_their_last_valid_rise():
    hits, _, t_start = run()
    assert t_start == pytest.approx(T_START, abs=2e-12)
    assert [hit.code for hit in hits] == list(CODES)
    assert [hit.fine_count for hit in hits] == [13, 15]
    assert [hit.reference_edge for hit in hits] == list(EDGES)
    assert not any(hit.coarse_error for hit in hits)


def test_intervals_from_rising_stop_edges():
    hits, _, _ = run()
    assert [hit.interval for hit in hits] == pytest.approx(list(STOPS), abs=2e-12)
    assert hits[0].error_lsb == pytest.approx(abs(CODES[0] - STOPS[0] / 12.5e-12), abs=0.2)


def test_planted_lap_error_is_a_coarse_error():
    hits, _, _ = run(logic(codes=(CODES[0], CODES[1] + 32)))
    assert [hit.coarse_error for hit in hits] == [False, True]
    assert hits[1].named_edge == EDGES[1] + 4


def test_error_flag_counts_as_coarse_error():
    hits, _, _ = run(logic(errors=(1, 0)))
    assert [hit.coarse_error for hit in hits] == [True, False]


def test_matched_delay_is_taken_off_the_fine_stop():
    hits, _, _ = run(shots=one_shots(sign=3))
    # R + 3 x 60 ps lies nearer the next edge once the 60 ps are taken off
    assert [hit.reference_edge for hit in hits] == [edge + 1 for edge in EDGES]


def test_power_from_start_to_last_valid():
    _, power, _ = run(supply=2e-3)
    assert power == pytest.approx(2e-3 * VDD, rel=1e-3)


def test_missing_stop_edge_fails():
    with pytest.raises(ValueError):
        judge.judge(logic(), pins(), ring(), one_shots(), 3, OFFSET, VDD)


def test_hit_never_valid_fails():
    changes = logic()
    changes["valid1"] = [(0.0, "0")]
    with pytest.raises(ValueError):
        run(changes)
