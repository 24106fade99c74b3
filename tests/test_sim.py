# ngspice log reading
import pytest

from tdcbench import sim

LOG = """Circuit: * rings
t_fast_ps           =  1.000000e+02
t_slow_ps           =  1.125000e+02
Error: measure  t4b  when(WHEN) : out of interval
line_ps             =   failed
"""


def test_values_in_the_order_asked():
    assert sim.values(LOG, "t_slow_ps", "t_fast_ps") == [112.5, 100.0]


def test_failed_or_missing_value_fails():
    with pytest.raises(SystemExit):
        sim.values(LOG, "line_ps")
    with pytest.raises(SystemExit):
        sim.values(LOG, "t_replica_ps")


def test_a_failed_measure_is_not_a_simulator_error():
    assert not sim.ERRORS.search(LOG)
    assert sim.ERRORS.search(LOG + "Error: no such vector v(x)\n")
    assert sim.ERRORS.search(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_wrdata_needs_its_columns(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("0 0 0 1\n1e-12 0.5 1e-12 1.2\n")
    time, (first, second) = sim.read_wrdata(path, 2)
    assert list(time) == [0, 1e-12] and list(first) == [0, 0.5] and list(second) == [1, 1.2]
    with pytest.raises(ValueError):
        sim.read_wrdata(path, 3)


RAW = """Title: * state
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xa.n1)\tvoltage
\t2\tv(out)\tvoltage
Values:
 0\t1.0e-09
\t0.25
\t1.1
 1\t2.0e-09
\t0.75
\t-0.05
"""


def test_raw_gives_the_last_point_by_name(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert sim.read_raw_last(path) == {"time": 2e-9, "xa.n1": 0.75, "out": -0.05}


def test_cut_or_empty_raw_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW[:-6])
    with pytest.raises(ValueError):
        sim.read_raw_last(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(ValueError):
        sim.read_raw_last(path)
