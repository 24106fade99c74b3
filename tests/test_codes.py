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


def test_coarse_error_threshold():
    # 0.6 % of 12.9 ns is 6.19 LSB, so the bound is 14.19 LSB
    assert not codes.is_coarse_error(1032 + 14, 12.9e-9)
    assert codes.is_coarse_error(1032 + 15, 12.9e-9)
    assert codes.is_coarse_error(1032 - 15, 12.9e-9)
    assert not codes.is_coarse_error(24 + 7, 0.3e-9)
