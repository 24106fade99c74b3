"""DLL cells: device tables for the xschem schematics."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place_dll import write  # noqa: E402

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
os.makedirs(folder, exist_ok=True)
P = dict(
    rbeta_l="43u", cx_w="16u", cf=None,
)

# ---------------------------------------------------------------- dll_start
write("dll_start", [("en", "in"), ("preset", "out"), ("vdd", "io"), ("vss", "io")], """
MN1 n enb en vss vss w=0.3u l=0.13u ; enable inverter
MP1 p enb en vdd vdd w=0.6u l=0.13u ; enable inverter
MN2 n gate enb vss vss w=0.3u l=0.13u ; sharpens the switch gate
MP2 p gate enb vdd vdd w=0.6u l=0.13u ; sharpens the switch gate
MP3 p preset gate vdd vdd w=4u l=0.13u ; pulls vctrl to vdd in about 1 ns
""", folder)

# ---------------------------------------------------------------- bias_gen
write("bias_gen", [("en", "in"), ("vbn", "out"), ("vbp", "out"), ("vbcn", "out"), ("vbcp", "out"), ("vref", "out"), ("vdd", "io"), ("vss", "io")], f"""
MN1 n vbn vbn vss vss w=2u l=1u ; unit NMOS diode, 10 uA
MN2 n vbp vbn nr vss w=2u l=1u m=4 ; four units, sets the beta-multiplier ratio
R1 rppd nr vss w=1u l={P['rbeta_l']} ; sets the reference current
MP1 p vbn vbp vdd vdd w=4u l=1u ; unit PMOS mirror
MP2 p vbp vbp vdd vdd w=4u l=1u ; unit PMOS diode
MP3 p vbcn vbp vdd vdd w=4u l=1u ; feeds the NMOS cascode bias
MN3 n vbcn vbcn vss vss w=1u l=1u ; half width, keeps the output swing low
MN4 n vbcp vbn vss vss w=2u l=1u ; feeds the PMOS cascode bias
MP4 p vbcp vbcp vdd vdd w=1.4u l=1u ; narrow, keeps the folding sources saturated
MN5 n enb en vss vss w=0.3u l=0.13u ; enable inverter
MP5 p enb en vdd vdd w=0.6u l=0.13u ; enable inverter
MP6 p vbp en vdd vdd w=0.5u l=0.13u ; holds the PMOS gates off while disabled
MN6 n vbn enb vss vss w=0.5u l=0.13u ; holds the NMOS gates off while disabled
MP7 p s1 enb vdd vdd w=0.3u l=1u ; weak start-up pull-up
MP8 p st vbn s1 vdd w=0.3u l=1u ; weak start-up pull-up
MN7 n st vbn vss vss w=1u l=0.13u ; clears the start-up once the core runs
MN8 n st enb vss vss w=0.3u l=0.13u ; no start-up while disabled
MN9 n vbp st vss vss w=0.5u l=0.5u ; start-up kick into the PMOS gates
R2 rhigh vdd vref w=0.5u l=20u ; reference divider, about 10 uA
R3 rhigh vref vss w=0.5u l=20u ; reference divider, about 10 uA
C1 cmim vref vss w=10u l=10u ; filters the divider
""", folder)

# ---------------------------------------------------------------- ota_fc
write("ota_fc", [("inp", "in"), ("inn", "in"), ("out", "out"), ("vbn", "in"), ("vbp", "in"), ("vbcn", "in"), ("vbcp", "in"), ("en", "in"), ("vdd", "io"), ("vss", "io")], """
MN1 n tail vbn vss vss w=2u l=1u m=4 ; tail, 40 uA
MN2 n f1 inp tail vss w=8u l=0.2u ; input pair in weak inversion
MN3 n f2 inn tail vss w=8u l=0.2u ; input pair in weak inversion
MP1 p f1 vbp vdd vdd w=4u l=1u m=4 ; folding source, 40 uA
MP2 p f2 vbp vdd vdd w=4u l=1u m=4 ; folding source, 40 uA
MP3 p o1 vbcp f1 vdd w=8u l=0.5u ; PMOS cascode
MP4 p out vbcp f2 vdd w=8u l=0.5u ; PMOS cascode
MN4 n o1 vbcn m1 vss w=4u l=0.5u ; NMOS cascode
MN5 n out vbcn m2 vss w=4u l=0.5u ; NMOS cascode
MN6 n m1 o1 vss vss w=2u l=1u m=2 ; wide-swing mirror, 20 uA
MN7 n m2 o1 vss vss w=2u l=1u m=2 ; wide-swing mirror, 20 uA
MN8 n enb en vss vss w=0.3u l=0.13u ; enable inverter
MP8 p enb en vdd vdd w=0.6u l=0.13u ; enable inverter
MN9 n inn enb inp vss w=0.3u l=0.13u ; ties inn to inp while disabled
MP9 p inn en inp vdd w=0.3u l=0.13u ; ties inn to inp while disabled
""", folder)


# Detector and pump
S = dict(
    eval_w="1.5u", bpull_w="1u", nor_p="2u", nor_n="0.5u", u_p="3.75u", u_n="0.32u", d_p="0.55u", d_n="1.9u",
    sink_m="4", src_m="3", sw_n="1u", sw_p="2u", rsw_n="0.25u", rsw_p="0.5u", cr="8u", cx="12u", servo_w="8u",
    pair_w="4u",
)
S.update(dict(arg.split("=", 1) for arg in sys.argv[2:]))


def half(tag, clock, hold):
    """One edge-to-pulse half of the detector."""
    skew = "skewed high, NMOS pair makes first" if tag == "u" else "skewed low, PMOS pair makes first"
    return f"""
MP{tag}1 p pc{tag} {clock} vdd vdd w=1u l=0.13u ; precharge while the input is low
MP{tag}2 p a{tag} {hold} pc{tag} vdd w=1u l=0.13u ; precharge blocked while held
MN{tag}1 n a{tag} rst vss vss w=1u l=0.13u ; reset discharges the edge node
MN{tag}2 n a{tag} {hold} vss vss w=0.3u l=0.13u ; keeps the half disarmed
MP{tag}3 p b{tag} a{tag} vdd vdd w={S['bpull_w']} l=0.13u ; clears the state on reset
MN{tag}3 n b{tag} {clock} e{tag} vss w={S['eval_w']} l=0.13u ; evaluates on the rising edge
MN{tag}4 n e{tag} a{tag} vss vss w={S['eval_w']} l=0.13u ; evaluates on the rising edge
MP{tag}5 p q{tag} b{tag} vdd vdd w=1u l=0.13u ; state
MN{tag}5 n q{tag} b{tag} vss vss w=0.5u l=0.13u ; state
MP{tag}6 p s{tag} q{tag} vdd vdd w=1u l=0.13u ; true-side driver
MN{tag}6 n s{tag} q{tag} vss vss w=0.5u l=0.13u ; true-side driver
MP{tag}7 p OUT s{tag} vdd vdd w={S[tag + '_p']} l=0.13u ; {skew}
MN{tag}7 n OUT s{tag} vss vss w={S[tag + '_n']} l=0.13u ; {skew}
MN{tag}8 n t{tag} vdd q{tag} vss w=0.5u l=0.13u ; matches one inverter delay
MP{tag}8 p t{tag} vss q{tag} vdd w=1u l=0.13u ; matches one inverter delay
MP{tag}9 p OUTB t{tag} vdd vdd w={S[tag + '_p']} l=0.13u ; {skew}
MN{tag}9 n OUTB t{tag} vss vss w={S[tag + '_n']} l=0.13u ; {skew}
"""


pfd = half("u", "ref", "armb").replace("OUTB", "upb").replace("OUT", "up")
pfd += half("d", "fb", "enb").replace("OUTB", "dnb").replace("OUT", "dn")
pfd += f"""
MPR1 p r1 bu vdd vdd w={S['nor_p']} l=0.13u ; reset when both halves are set
MPR2 p rst bd r1 vdd w={S['nor_p']} l=0.13u ; reset when both halves are set
MNR1 n rst bu vss vss w={S['nor_n']} l=0.13u ; reset when both halves are set
MNR2 n rst bd vss vss w={S['nor_n']} l=0.13u ; reset when both halves are set
MNE n enb en vss vss w=0.3u l=0.13u ; enable inverter
MPE p enb en vdd vdd w=0.6u l=0.13u ; enable inverter
MPL1 p l1 enb vdd vdd w=0.6u l=0.13u ; arm latch, cleared while disabled
MPL2 p arm armb l1 vdd w=0.6u l=0.13u ; arm latch
MNL1 n arm enb vss vss w=0.3u l=0.13u ; arm latch
MNL2 n arm armb vss vss w=0.3u l=0.13u ; arm latch
MPL3 p l2 qd vdd vdd w=0.6u l=0.13u ; set by the first feedback edge
MPL4 p armb arm l2 vdd w=0.6u l=0.13u ; arm latch
MNL3 n armb qd vss vss w=0.3u l=0.13u ; set by the first feedback edge
MNL4 n armb arm vss vss w=0.3u l=0.13u ; arm latch
"""
write("pfd", [("ref", "in"), ("fb", "in"), ("en", "in"), ("up", "out"), ("upb", "out"), ("dn", "out"), ("dnb", "out"),
              ("vdd", "io"), ("vss", "io")], pfd, folder)

write("charge_pump", [("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("out", "out"), ("vbn", "in"),
                      ("vbp", "in"), ("vdd", "io"), ("vss", "io")], f"""
MN1 n sn vbn vss vss w=2u l=1u m={S['sink_m']} ; sink, four units
MN2 n out up sn vss w={S['sw_n']} l=0.13u ; up switch
MN3 n x upb sn vss w={S['sw_n']} l=0.13u ; steers into the dump node
MP1 p sp vbp vdd vdd w=4u l=1u m=2 ; fixed half of the source
MP2 p sp vpc vdd vdd w=4u l=1u m=2 ; trimmed half, set by the replica
MP3 p out dnb sp vdd w={S['sw_p']} l=0.13u ; dn switch
MP4 p x dn sp vdd w={S['sw_p']} l=0.13u ; steers into the dump node
MN11 n rn vbn vss vss w=2u l=1u ; replica sink, a quarter
MN12 n r vdd rn vss w={S['rsw_n']} l=0.13u ; replica of the closed switch
MP12 p r vss rp vdd w={S['rsw_p']} l=0.13u ; replica of the closed switch
MP11 p rp vbp vdd vdd w=2u l=1u ; replica fixed half
MP13 p rp vpc vdd vdd w=2u l=1u ; replica trimmed half
C2 cmim r vss w={S['cr']} l={S['cr']} ; dominant pole of the replica loop
MP21 p ts vbp vdd vdd w=4u l=1u ; servo tail
MP22 p na r ts vdd w={S['servo_w']} l=0.5u ; servo pair
MP23 p nb out ts vdd w={S['servo_w']} l=0.5u ; servo pair
MN21 n na na vss vss w=1u l=1u ; servo load
MN22 n nb nb vss vss w=1u l=1u ; servo load
MN23 n vpc na vss vss w=1u l=1u ; turns the r side current around
MP24 p vpc vpc vdd vdd w=2u l=1u ; trim diode, half a unit
MP31 p tb vbp vdd vdd w=4u l=1u ; follower tail
MP32 p b1 out tb vdd w={S['pair_w']} l=0.5u ; follower pair
MP33 p x x tb vdd w={S['pair_w']} l=0.5u ; follower pair
MN31 n b1 b1 vss vss w=2u l=2u ; follower mirror
MN32 n x b1 vss vss w=2u l=2u ; follower mirror
C1 cmim x vss w={S['cx']} l={S['cx']} ; holds the dump node during a pulse
""", folder)
