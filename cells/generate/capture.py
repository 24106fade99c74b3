"""Capture and fine-stage cells: device tables for the xschem schematics."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import place_capture as gen  # noqa: E402

REPO = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[2])
L = 0.13


def inv(tag, a, y, wn, wp, l=L, why='inverter'):
    return [('p', f'MP{tag}', y, a, 'vdd', 'vdd', wp, l, why),
            ('n', f'MN{tag}', y, a, 'vss', 'vss', wn, l, why)]


def nand(tag, ins, y, wn, wp, why='nand'):
    devs = []
    for i, a in enumerate(ins):
        devs.append(('p', f'MP{tag}{chr(97 + i)}', y, a, 'vdd', 'vdd', wp, L, why))
    node = y
    for i, a in enumerate(ins):
        below = 'vss' if i == len(ins) - 1 else f'n{tag.lower()}_s{i + 1}'
        devs.append(('n', f'MN{tag}{chr(97 + i)}', node, a, below, 'vss', wn, L, why + ', stacked NMOS widened' if len(ins) > 2 else why))
        node = below
    return devs


def nor(tag, ins, y, wn, wp, why='nor'):
    devs = []
    node = 'vdd'
    for i, a in enumerate(ins):
        below = y if i == len(ins) - 1 else f'n{tag.lower()}_p{i + 1}'
        devs.append(('p', f'MP{tag}{chr(97 + i)}', below, a, node, 'vdd', wp, L, why + ', stacked PMOS widened'))
        node = below
    for i, a in enumerate(ins):
        devs.append(('n', f'MN{tag}{chr(97 + i)}', y, a, 'vss', 'vss', wn, L, why))
    return devs


def n(name, d, g, s, w, l=L, why=''):
    return ('n', name, d, g, s, 'vss', w, l, why)


def p(name, d, g, s, w, l=L, why=''):
    return ('p', name, d, g, s, 'vdd', w, l, why)


SUPPLY = [('vdd', 'inout'), ('vss', 'inout')]
counts = {}

# logic_buf
devs = inv('1', 'a', 'ab', 1.0, 2.0, why='input stage') + inv('2', 'ab', 'y', 4.0, 8.0, why='drives a strobe fan-out')
counts['logic_buf'] = gen.cell(REPO, 'logic_buf', [('a', 'in'), ('y', 'out')] + SUPPLY, devs)

# tspc_dff
devs = [
    p('MP1', 'tspc_a', 'd', 'vdd', 1.0, why='first stage pull-up'),
    p('MP2', 'x', 'clk', 'tspc_a', 1.0, why='first stage clock switch'),
    n('MN3', 'x', 'd', 'vss', 0.5, why='first stage pull-down'),
    p('MP4', 'tspc_b', 'clk', 'vdd', 1.0, why='precharge of y'),
    p('MP5', 'y', 'rst', 'tspc_b', 1.0, why='blocks precharge in reset'),
    n('MN6', 'y', 'x', 'tspc_c', 1.5, why='evaluate, sized for speed'),
    n('MN7', 'tspc_c', 'clk', 'vss', 1.5, why='evaluate clock foot'),
    n('MN8', 'y', 'rst', 'vss', 0.3, why='reset clears y, so nb rises'),
    p('MP9', 'qb', 'y', 'vdd', 1.5, why='output stage pull-up'),
    n('MN10', 'qb', 'clk', 'tspc_d', 1.5, why='output stage stack'),
    n('MN11', 'tspc_d', 'y', 'vss', 1.5, why='output stage stack'),
    p('MP12', 'qb', 'q', 'vdd', 0.15, 0.5, why='weak keeper, clock low'),
    n('MN13', 'qb', 'q', 'vss', 0.15, 0.5, why='weak keeper, clock low'),
] + inv('14', 'rn', 'rst', 0.3, 0.5, why='reset polarity') + inv('15', 'qb', 'q', 1.0, 2.0, why='output')
counts['tspc_dff'] = gen.cell(REPO, 'tspc_dff', [('d', 'in'), ('clk', 'in'), ('rn', 'in'), ('q', 'out'), ('qb', 'out')] + SUPPLY, devs)

# sa_dff
devs = inv('1', 'd', 'da', 2.0, 4.0, why='input buffer, its delay centres the aperture') + inv('0', 'da', 'dp', 2.0, 4.0, why='input buffer') \
    + inv('17', 'dp', 'dn', 1.0, 2.0, why='complement input, fast so that both gates are never low') + [
    n('MN2', 'tail', 'clk', 'vss', 3.0, why='tail switch'),
    n('MN3', 'left', 'dp', 'tail', 2.0, why='input pair'),
    n('MN4', 'right', 'dn', 'tail', 2.0, why='input pair'),
    n('MN5', 'sb', 'rb', 'left', 2.0, why='cross-coupled NMOS'),
    n('MN6', 'rb', 'sb', 'right', 2.0, why='cross-coupled NMOS'),
    p('MP7', 'sb', 'rb', 'vdd', 1.0, why='cross-coupled PMOS'),
    p('MP8', 'rb', 'sb', 'vdd', 1.0, why='cross-coupled PMOS'),
    p('MP9', 'sb', 'clk', 'vdd', 1.0, why='precharge'),
    p('MP10', 'rb', 'clk', 'vdd', 1.0, why='precharge'),
    p('MP11', 'left', 'clk', 'vdd', 0.5, why='precharge of internal node'),
    p('MP12', 'right', 'clk', 'vdd', 0.5, why='precharge of internal node'),
] + inv('13', 'sb', 's', 0.6, 1.2, why='set polarity') + inv('14', 'rb', 'r', 0.6, 1.2, why='reset polarity') + [
    p('MP15', 'q', 'sb', 'vdd', 2.5, why='set drives q high'),
    n('MN15', 'q', 'r', 'vss', 1.5, why='reset drives q low'),
    p('MP16', 'qb', 'rb', 'vdd', 2.5, why='reset drives qb high'),
    n('MN16', 'qb', 's', 'vss', 1.5, why='set drives qb low'),
] + inv('18', 'q', 'qb', 0.15, 0.15, 0.5, why='weak hold, clock low') + inv('19', 'qb', 'q', 0.15, 0.15, 0.5, why='weak hold, clock low')
counts['sa_dff'] = gen.cell(REPO, 'sa_dff', [('d', 'in'), ('clk', 'in'), ('q', 'out'), ('qb', 'out')] + SUPPLY, devs)

# delay_cell
DL = float(sys.argv[2]) if len(sys.argv) > 2 else 0.2
devs = inv('1', 'a', 'm1', 0.5, 1.0, why='input stage')
for i in range(2, 8):
    devs += inv(str(i), f'm{i - 1}', f'm{i}', 0.3, 0.6, DL, why='slow stage, short enough to pass a 200 ps pulse')
devs += inv('8', 'm7', 'y', 1.0, 2.0, why='output drive')
counts['delay_cell'] = gen.cell(REPO, 'delay_cell', [('a', 'in'), ('y', 'out')] + SUPPLY, devs)

for name, c in counts.items():
    print(name, c)


def x(name, cell, nets, why):
    return ('x', name, cell, nets, why)


# stop_gate
devs = inv('1', 'rn', 'rnb', 0.3, 0.6, why='reset polarity') + nor('2', ['rnb', 'reopen'], 'ffrn', 0.5, 1.0, why='reset on rn low or reopen') \
    + inv('3', 'open', 'openb', 0.3, 0.6, why='gate polarity') + nand('4', ['openb', 'accb'], 'gate', 0.5, 0.5, why='open, or already accepted') \
    + [x('X1', 'tspc_dff', ['gate', 'stop', 'ffrn', 'acc', 'accb', 'vdd', 'vss'], 'acceptance flip-flop, clocked by stop')] \
    + inv('5', 'accb', 'sa', 1.0, 2.0, why='taper 1') + inv('6', 'sa', 'sbuf', 3.0, 6.0, why='taper 2') + inv('7', 'sbuf', 'stop_s', 9.0, 18.0, why='drives four sampler clocks')
counts['stop_gate'] = gen.cell(REPO, 'stop_gate', [('stop', 'in'), ('open', 'in'), ('reopen', 'in'), ('rn', 'in'), ('stop_s', 'out')] + SUPPLY, devs,
    notes=['The flip-flop D input is open OR its own output, so an accepted STOP holds until reopen or rn.'])

# fine_select
devs = []
for i in range(1, 5):
    devs += inv(f'1{i}', f'k{i}', f'kb{i}', 0.75, 1.5, why='phase sample complement')
devs += nor('21', ['kb1', 'k2'], 'sel1', 0.5, 2.0, why='k=1, selects p3')
devs += nor('22', ['kb2', 'k3'], 'sel2', 0.5, 2.0, why='k=2, selects p4')
devs += nor('23', ['kb3', 'k4'], 'sel3', 0.5, 2.0, why='k=3, selects p1')
devs += [
    p('MP24a', 'sel4_u', 'k1', 'vdd', 2.5, why='k=4 gate, three-stack widened'),
    p('MP24b', 'sel4', 'kb4', 'sel4_u', 2.5, why='k=4 gate'),
    p('MP24c', 'sel4_v', 'k2', 'sel4_u', 2.5, why='k=4 gate'),
    p('MP24d', 'sel4', 'k3', 'sel4_v', 2.5, why='k=4 gate'),
    n('MN24a', 'sel4', 'k1', 'vss', 0.5, why='k=4 gate'),
    n('MN24b', 'sel4', 'kb4', 'sel4_w', 1.0, why='k=4 gate'),
    n('MN24c', 'sel4_w', 'k2', 'vss', 1.0, why='k=4 gate'),
    n('MN24d', 'sel4_w', 'k3', 'vss', 1.0, why='k=4 gate'),
]
for i in range(1, 5):
    devs += inv(f'2{i + 4}', f'sel{i}', f'selb{i}', 0.75, 1.5, why='select complement')
for i, phase in ((1, 'p3'), (2, 'p4'), (3, 'p1'), (4, 'p2')):
    devs += [n(f'MN3{i}', 'mux', f'sel{i}', phase, 1.0, why='mux gate, every branch alike'),
             p(f'MP3{i}', 'mux', f'selb{i}', phase, 2.0, why='mux gate, every branch alike')]
devs += inv('35', 'mux', 'rclkb', 1.0, 2.0, why='mux buffer') + inv('36', 'rclkb', 'rclk', 1.5, 3.0, why='drives the one-shot clock')
devs += [n('MN40', 'smux', 'vdd', 'stop_d', 1.0, why='replica gate, always on'),
         p('MP40', 'smux', 'vss', 'stop_d', 2.0, why='replica gate, always on')]
for i in range(1, 4):
    devs += [n(f'MN4{i}', 'smux', 'vss', 'vss', 1.0, why='dummy off gate, mux node load'),
             p(f'MP4{i}', 'smux', 'vdd', 'vss', 2.0, why='dummy off gate, mux node load')]
devs += inv('45', 'smux', 'sclkb', 1.0, 2.0, why='replica buffer') + inv('46', 'sclkb', 'sclk', 1.5, 3.0, why='drives the start one-shot')
devs += inv('47', 'sclkb', 'settled', 1.0, 2.0, why='settled rises with the replica edge')
devs += inv('49', 'rclkb', 'rload', 1.0, 2.0, why='dummy, matches settled load on sclkb')
devs += inv('61', 'clr', 'clrb', 0.5, 1.0, why='reset polarity')
devs += [x('X1', 'tspc_dff', ['settled', 'rclk', 'clrb', 'fine_stop', 'stopb', 'vdd', 'vss'], 'one-shot on the selected phase'),
         x('X2', 'tspc_dff', ['vdd', 'sclk', 'clrb', 'fine_start', 'startb', 'vdd', 'vss'], 'identical one-shot on the STOP replica')]
counts['fine_select'] = gen.cell(REPO, 'fine_select', [('p1', 'in'), ('p2', 'in'), ('p3', 'in'), ('p4', 'in'), ('k1', 'in'), ('k2', 'in'), ('k3', 'in'), ('k4', 'in'),
    ('stop_d', 'in'), ('clr', 'in'), ('fine_start', 'out'), ('fine_stop', 'out')] + SUPPLY, devs,
    notes=['A false mux edge at a selection change clocks settled=0 into the fine_stop flip-flop.',
           'settled rises with the replica edge, after the slowest decode and one residue before the earliest valid phase edge.',
           'The pattern 1111 selects no phase, it cannot occur with two or three adjacent phases high.'])

# fine_counter
devs = []
for i in range(1, 5):
    devs += inv(f'W{i}1', f'f{i}', f'wa{i}', 0.5, 1.0, why='lead wait, input') + inv(f'W{i}2', f'wa{i}', f'wb{i}', 0.3, 0.6, 0.25, why='lead wait, long channel') \
        + inv(f'W{i}3', f'wb{i}', f'wc{i}', 0.3, 0.6, 0.25, why='lead wait, long channel') + inv(f'W{i}4', f'wc{i}', f'fd{i}', 0.5, 1.0, why='lead wait, output')
    devs += inv(f'1{i}', f'fd{i}', f'fe{i}', 0.3, 0.6, 0.2, why='extra wait for the lead') + inv(f'2{i}', f'fe{i}', f'fdd{i}', 0.5, 1.0, why='extra wait for the lead')
for i in range(1, 4):
    devs += inv(f'7{i}', f'fdd{i}', f'fg{i}', 0.3, 0.6, 0.2, why='later than stage 4, room for halt') + inv(f'8{i}', f'fg{i}', f'fddd{i}', 0.5, 1.0, why='later than stage 4, room for halt')
devs += inv('30', 'clr', 'clrb', 0.5, 1.0, why='reset polarity')
devs += nand('31', ['lead4', 'haltb'], 'halt_d', 0.5, 0.5, why='sticky halt')
devs.append(x('XH', 'tspc_dff', ['halt_d', 'fdd4', 'clrb', 'halt', 'haltb', 'vdd', 'vss'], 'halt, set at first stage-4 no-lead'))
devs += nand('32', ['fdd4', 'lead4', 'haltb'], 'lclkb', 0.75, 0.5, why='lap clock gate') + inv('33', 'lclkb', 'lclk', 0.5, 1.0, why='lap clock')
devs += [x('XL0', 'tspc_dff', ['lb0', 'lclk', 'clrb', 'laps0', 'lb0', 'vdd', 'vss'], 'lead lap count, bit 0'),
         x('XL1', 'tspc_dff', ['lb1', 'lb0', 'clrb', 'laps1', 'lb1', 'vdd', 'vss'], 'bit 1, ripple'),
         x('XL2', 'tspc_dff', ['lb2', 'lb1', 'clrb', 'laps2', 'lb2', 'vdd', 'vss'], 'bit 2, ripple')]
for i in range(1, 4):
    devs += nand(f'4{i}', [f'fddd{i}', 'haltb'], f'pclkb{i}', 0.5, 0.5, why='pattern clock gate') + inv(f'5{i}', f'pclkb{i}', f'pclk{i}', 0.5, 1.0, why='pattern clock')
    devs.append(x(f'XP{i}', 'tspc_dff', [f'lead{i}', f'pclk{i}', 'clrb', f'pat{i}', f'patb{i}', 'vdd', 'vss'], f'stage {i} lead, frozen by halt'))
devs += [x('XF0', 'tspc_dff', ['fb0', 'f4', 'clrb', 'fl0', 'fb0', 'vdd', 'vss'], 'fast-lap count, bit 0'),
         x('XF1', 'tspc_dff', ['fb1', 'fb0', 'clrb', 'strobe2', 'fb1', 'vdd', 'vss'], 'bit 1 is strobe2'),
         x('XF2', 'tspc_dff', ['fb2', 'fb1', 'clrb', 'fl2', 'fb2', 'vdd', 'vss'], 'bit 2')]
devs += nand('61', ['fl2', 'fl0'], 'ring_en', 0.5, 1.0, why='low at five fast laps')
counts['fine_counter'] = gen.cell(REPO, 'fine_counter', [('f1', 'in'), ('f2', 'in'), ('f3', 'in'), ('f4', 'in'), ('lead1', 'in'), ('lead2', 'in'), ('lead3', 'in'), ('lead4', 'in'),
    ('clr', 'in'), ('laps0', 'out'), ('laps1', 'out'), ('laps2', 'out'), ('pat1', 'out'), ('pat2', 'out'), ('pat3', 'out'), ('halt', 'out'), ('ring_en', 'out'), ('strobe2', 'out')] + SUPPLY, devs,
    notes=['Ports f1 to f3, ring_en and strobe2 are added to the port list of the teal-vernier architecture (Blocks) because the pattern registers are clocked per stage',
           'and the loop enable and the second capture strobe come from the fast-lap count.',
           'Stages 1 to 3 are clocked later than stage 4, so halt is settled before the next lap updates them.'])

for name, c in counts.items():
    if name in ('stop_gate', 'fine_select', 'fine_counter'):
        print(name, c)
