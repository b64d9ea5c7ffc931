from place import main

PORTS = "in ihr pd bias vdd vss".split()

DEVICES = []
for i in range(1, 5):
    DEVICES.append(('p', 'Mb%d' % i, 'bias bias vdd vdd', ('1u', '2u'), 'bias diode unit, 62 nA of the 0.25 uA'))
for i in range(1, 7):
    DEVICES.append(('p', 'Mgt%d' % i, 'sg bias vdd vdd', ('1u', '2u'), 'tail unit, six give 0.375 uA for 3 MHz closed-loop bandwidth'))
DEVICES += [
    ('p', 'Mg1', 'n1 in sg sg', ('2u', '0.5u'), 'small gate keeps the load on v2 near 2.5 fF'),
    ('p', 'Mg2', 'out x sg sg', ('2u', '0.5u'), 'pairs with Mg1'),
    ('n', 'Mg3', 'n1 n1 vss vss', ('1u', '2u'), 'mirror load, 2u for output resistance'),
    ('n', 'Mg4', 'out n1 vss vss', ('1u', '2u'), 'mirror load, 2u for output resistance'),
    ('c', 'Cf', 'out x', ('3.2e-6', '3.2e-6'), 'feedback, 15 fF'),
    ('c', 'Cg', 'x vss', ('10e-6', '10e-6'), '150 fF, gain near 8 at 1 MHz with Cf and the x parasitics'),
    ('n', 'Mc1', 'x x in vss', ('0.5u', '1u'), 'clamps x to in after power-up, off while the loop holds x at in'),
    ('n', 'Mc2', 'in in x vss', ('0.5u', '1u'), 'clamp, other polarity'),
    ('p', 'Mst', 'ss bias vdd vdd', ('0.3u', '40u'), 'about 1.3 nA, puts the servo corner near 100 kHz'),
    ('p', 'Ms1', 's1 out ss ss', ('1u', '1u'), 'servo pair'),
    ('p', 'Ms2', 'x x ss ss', ('1u', '1u'), 'servo pair'),
    ('n', 'Ms3', 's1 s1 vss vss', ('0.3u', '20u'), 'long, leaks far below the servo current at ff_hot'),
    ('n', 'Ms4', 'x s1 vss vss', ('0.3u', '20u'), 'matches Ms3'),
    ('p', 'Mht', 'sh bias vdd vdd', ('1u', '2u'), 'one unit, 62 nA with Ca sets the loop crossover'),
    ('p', 'Mha', 'da vss sh out', ('4u', '2u'), 'well input for a wide input range'),
    ('p', 'Mhb', 'db vss sh hr', ('4u', '2u'), 'well input, inverting, on C_hr'),
    ('n', 'Mda', 'da da vss vss', ('0.5u', '1u'), 'pair load, short for a fast mirror'),
    ('n', 'Mdb', 'db db vss vss', ('0.5u', '1u'), 'pair load, short for a fast mirror'),
    ('n', 'Mdc', 'pc db vss vss', ('0.5u', '1u'), 'matches Mdb'),
    ('p', 'Mpc', 'pc pc vdd vdd', ('1u', '1u'), 'output mirror, 31 nA'),
    ('p', 'Mpo', 'va pc vdd vdd', ('1u', '1u'), 'output pull-up'),
    ('n', 'Mno', 'va da vss vss', ('0.5u', '1u'), 'output pull-down, matches Mda'),
    ('c', 'Ca', 'va vss', ('4.5e-6', '4.5e-6'), '30 fF keeps the crossover below the rectifier pole'),
    ('p', 'Mnbp', 'nb bias vdd vdd', ('0.5u', '4u'), 'about 15 nA of level-shift current'),
    ('n', 'Mnb', 'nb nb vss vss', ('0.5u', '4u'), 'level-shift mirror, long against leakage'),
    ('n', 'Mlk', 'vb nb vss vss', ('0.5u', '4u'), 'level-shift sink'),
    ('n', 'Mls', 'vdd va m vss', ('5u', '0.5u'), '5x the W/L of Mn'),
    ('p', 'Mlp', 'vb vb m m', ('10u', '0.5u'), '5x the W/L of Mp, with Mls about 3 nA standing current'),
    ('n', 'Mn', 'rd va hr vss', ('1u', '1u'), 'charging rectifier, its current is mirrored out'),
    ('p', 'Mp', 'vss vb hr hr', ('2u', '1u'), 'discharging rectifier, own well'),
    ('c', 'Chr', 'hr vss', ('8.2e-6', '8.2e-6'), 'C_hr, 100 fF'),
    ('p', 'Mr', 'rd rd vdd vdd', ('2u', '1u'), 'rectified current mirror, 1:1'),
    ('p', 'Mo', 'ihr rd vdd vdd', ('2u', '1u'), 'sources I_hr'),
    ('n', 'Mpd', 'va pd vss vss', ('0.3u', '1u'), 'holds the rectifiers off in power-down'),
    ('p', 'Mpbp', 'pdb pd vdd vdd', ('0.3u', '0.5u'), 'pd inverter, minimum'),
    ('n', 'Mpbn', 'pdb pd vss vss', ('0.15u', '4u'), 'pd inverter, long against leakage'),
    ('p', 'Mpu', 'pc pdb vdd vdd', ('0.3u', '0.5u'), 'turns off the output mirror in power-down, saves 6 nA at ff_hot'),
    ('w', 'Cw1', 'out vss', '3f', 'out wire'),
    ('w', 'Cw2', 'hr vss', '2f', 'hr wire'),
]

if __name__ == "__main__":
    main("hair_cell", PORTS, DEVICES)
