# Conversion judging from pins, ring phases, one-shots and the logic's outputs
from dataclasses import dataclass

import numpy as np

from . import codes, edges


@dataclass
class Hit:
    interval: float
    code: int
    fine_count: int
    reference_edge: int
    named_edge: int
    error_flag: bool
    error_lsb: float
    valid_time: float

    @property
    def coarse_error(self):
        """A named ring edge other than the measured one, or the logic's own error flag."""
        return self.error_flag or self.named_edge != self.reference_edge


def read_fine_count(changes, time):
    """n from the fine counter's outputs as the logic saw them at a time."""
    laps = sum(int(codes.value_at(changes, f"d_laps{bit}", time)) << bit for bit in range(3))
    pattern = tuple(int(codes.value_at(changes, f"d_pat{bit}", time)) for bit in (1, 2, 3))
    return codes.fine_count(laps, pattern)


def reference_time(accepted, fine_start, fine_stop):
    """R: the fine STOP edge less the matched delay of the fine START path (accepted STOP to fine START)."""
    return fine_stop - (fine_start - accepted)


def judge(changes, pins, phases, one_shots, driven, offset, vdd, dead_time=False, count=read_fine_count):
    """Every converted hit of a run, and the mean supply power from START to the last valid code.

    pins is (time, start, stop, supply current), phases (time, [PH1, PH2, PH3, PH4]) and one_shots
    (time, accepted STOP, fine START, fine STOP), each as sampled waveforms; driven is the number of
    STOPs that the bench drove."""
    half = vdd / 2
    time, start, stop, current = pins
    t_start = edges.first_after(edges.crossings(time, start, half, "rise"), 0)
    stop_edges = edges.crossings(time, stop, half, "rise")
    if len(stop_edges) != driven:
        raise ValueError(f"{len(stop_edges)} STOP edges at the pin, {driven} driven")
    if dead_time:
        stop_edges = stop_edges[:1]

    phase_time, waves = phases
    phase_edges = [edges.crossings(phase_time, wave, half, "rise") for wave in waves]
    shot_time, *shots = one_shots
    # The operating point may leave a one-shot node high until the logic's reset clears the fine stage
    accepted, fine_start, fine_stop = (found[found > t_start] for found in
                                       (edges.crossings(shot_time, wave, half, "rise") for wave in shots))

    hits = []
    for index, t_stop in enumerate(stop_edges):
        if codes.final(changes, f"valid{index}") != "1":
            raise ValueError(f"hit {index} never became valid")
        if min(len(accepted), len(fine_start), len(fine_stop)) <= index:
            raise ValueError(f"hit {index} has no accepted STOP or one-shot edge")
        valid_time = codes.rise_time(changes, f"valid{index}")
        code = codes.word(changes, f"code{index}", 13)
        n = count(changes, valid_time)
        measured = codes.reference_edge(phase_edges, reference_time(accepted[index], fine_start[index], fine_stop[index]))
        named = codes.coarse_count(code, n, offset)
        hits.append(Hit(interval=t_stop - t_start, code=code, fine_count=n, reference_edge=measured,
                        named_edge=named, error_flag=codes.final(changes, f"error{index}") == "1",
                        error_lsb=codes.error_lsb(code, t_stop - t_start), valid_time=valid_time))

    last_valid = max(hit.valid_time for hit in hits)
    power = edges.mean_power(time, current, vdd, t_start, last_valid)
    return hits, power, t_start
