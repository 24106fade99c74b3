# Code reading and conversion errors
import pytest

from tdcbench import codes

VCD = """$timescale 1 fs $end
$var wire 1 ! code0_0 $end
$var wire 1 " code0_1 $end
$var wire 1 # code0_2 $end
$var wire 1 $ valid0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#1000
1!
1#
#2000
1$
"""


def test_final_values_and_word():
    changes = codes.read_vcd(VCD)
    assert codes.final(changes, "valid0") == "1"
    assert codes.word(changes, "code0", 3) == 5


def test_rise_time_in_seconds():
    assert codes.rise_time(codes.read_vcd(VCD), "valid0") == pytest.approx(2e-12)
    assert codes.rise_time(codes.read_vcd(VCD.replace("$timescale 1 fs", "$timescale 1 ps")), "valid0") == pytest.approx(2e-9)


def test_rise_time_of_a_low_signal_fails():
    with pytest.raises(ValueError):
        codes.rise_time(codes.read_vcd(VCD), "code0_1")


def test_missing_bit_fails():
    with pytest.raises(ValueError):
        codes.word(codes.read_vcd(VCD), "code0", 4)


def test_unknown_bit_fails():
    with pytest.raises(ValueError):
        codes.word(codes.read_vcd(VCD.replace("#1000\n1!", "#1000\nx!")), "code0", 3)


@pytest.mark.parametrize("text", ["", "garbage\n", VCD.replace("$timescale 1 fs $end", ""), VCD.replace("$var wire 1 ! code0_0 $end", "$var wire 1 ! code0_0"),
                                  VCD + "1%\n", VCD + "b101 !\n"])
def test_garbled_vcd_fails(text):
    with pytest.raises(ValueError):
        codes.read_vcd(text)


def test_error_in_lsb_both_signs():
    assert codes.error_lsb(324, 4.05e-9) == pytest.approx(0.0)
    assert codes.error_lsb(326, 4.05e-9) == pytest.approx(2.0)
    assert codes.error_lsb(322, 4.05e-9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        codes.error_lsb(10, -1e-9)


RING = [[1e-9 + 400e-12 * lap + 100e-12 * phase for lap in range(6)] for phase in range(4)]


def test_fine_count():
    assert codes.fine_count(2, (1, 1, 0)) == 10
    assert codes.fine_count(0, (0, 0, 0)) == 0
    with pytest.raises(ValueError):
        codes.fine_count(2, (1, 2, 0))
    with pytest.raises(ValueError):
        codes.fine_count(-1, (0, 0, 0))


def test_coarse_count_inverts_the_code():
    # R = PH3 of lap 2 is edge 11: code = 88 - 13 - 8
    assert codes.coarse_count(67, 13, 8) == 11
    with pytest.raises(ValueError):
        codes.coarse_count(68, 13, 8)


def test_reference_edge_counts_from_ph1():
    assert codes.reference_edge(RING, 1e-9) == 1
    assert codes.reference_edge(RING, 1e-9 + 1000e-12 + 20e-12) == 11
    assert codes.reference_edge(RING, 1e-9 + 1000e-12 - 20e-12) == 11
    assert codes.reference_edge(RING, 1e-9 + 1100e-12 - 40e-12) == 12


def test_reference_edge_rejects_a_broken_ring():
    swapped = [RING[1], RING[0], RING[2], RING[3]]
    with pytest.raises(ValueError):
        codes.reference_edge(swapped, 1.5e-9)
    missing = [RING[0], RING[1][:2], RING[2], RING[3]]
    with pytest.raises(ValueError):
        codes.reference_edge(missing, 1.5e-9)
    with pytest.raises(ValueError):
        codes.reference_edge(RING, 0.5e-9)
    with pytest.raises(ValueError):
        codes.reference_edge(RING[:3], 1.5e-9)


def test_value_at_a_time():
    changes = codes.read_vcd(VCD)
    assert codes.value_at(changes, "code0_0", 0.5e-12) == "0"
    assert codes.value_at(changes, "code0_0", 1e-12) == "1"
    with pytest.raises(ValueError):
        codes.value_at(changes, "code0_9", 1e-12)
