# Reading the first fast grant of the residue sweep
import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("residue_sweep", ROOT / "benches/residue_sweep.py")
residue_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue_sweep)

TIME = np.arange(0, 3000e-12, 1e-12)


def pulse(start, width=150e-12):
    return ((TIME >= start) & (TIME < start + width)).astype(float)


START = 100e-12


def rings(residue_ps, lap_fast=400e-12, lap_slow=450e-12, laps=5):
    """Tap waves of both rings: the slow ring starts a residue before the fast one."""
    fast = [sum(pulse(START + residue_ps * 1e-12 + lap * lap_fast + stage * lap_fast / 4) for lap in range(laps))
            for stage in range(4)]
    slow = [sum(pulse(START + lap * lap_slow + stage * lap_slow / 4) for lap in range(laps)) for stage in range(4)]
    return fast, slow


def test_first_grant_names_the_pass_of_its_stage():
    fast, slow = rings(100)
    # Stage 3 of lap 1 (pass 7) grants 150 ps after its fast edge, stage 4 after it
    moment = START + 100e-12 + 400e-12 + 200e-12
    leads = [np.zeros_like(TIME), np.zeros_like(TIME), pulse(moment + 150e-12, 60e-12), pulse(moment + 250e-12, 60e-12)]
    grant_pass, stage, slow_lead = residue_sweep.first_grant(TIME, leads, fast, slow, 0.5)
    assert (grant_pass, stage) == (7, 3)
    # The slow lead drops by 12.5 ps a pass, from r
    assert np.allclose(slow_lead[:8], [100 - 12.5 * index for index in range(8)], atol=1.5)


def test_a_grant_during_the_next_pass_belongs_to_the_last_pass_before_it():
    fast, slow = rings(60)
    # Stage 4's grant 250 ps after its lap-0 edge comes after stage 1's lap-1 edge
    moment = START + 60e-12 + 300e-12
    leads = [np.zeros_like(TIME), np.zeros_like(TIME), np.zeros_like(TIME), pulse(moment + 250e-12, 60e-12)]
    grant_pass, stage, _ = residue_sweep.first_grant(TIME, leads, fast, slow, 0.5)
    assert (grant_pass, stage) == (4, 4)


def test_no_grant():
    fast, slow = rings(200)
    leads = [np.zeros_like(TIME)] * 4
    grant_pass, stage, _ = residue_sweep.first_grant(TIME, leads, fast, slow, 0.5)
    assert grant_pass is None and stage is None
