from place import main

PORTS = "inp inn out tail pd en vdd vss".split()

DEVICES = [
    ('p', 'MA', 'da vss tail inp', ('40u', '0.4u', 4), 'well input, w/l 100 for ic 0.05 at 1 uA, 16 um2, 10 um fingers'),
    ('p', 'MB', 'db vss tail inn', ('40u', '0.4u', 4), 'well input, w/l 100 for ic 0.05 at 1 uA, 16 um2, 10 um fingers'),
    ('w', 'CWA', 'inp vss', '11f', 'nwell to substrate, 43 um2 well'),
    ('w', 'CWB', 'inn vss', '11f', 'nwell to substrate, 43 um2 well'),
    ('n', 'N1', 'da da vss vss', ('6u', '2u'), '12 um2, w/l 3: sized between matching and the mirror pole'),
    ('n', 'N3', 'sa da vss vss', ('6u', '2u'), '12 um2, w/l 3: sized between matching and the mirror pole'),
    ('n', 'N2', 'db db vss vss', ('6u', '2u'), '12 um2, w/l 3: sized between matching and the mirror pole'),
    ('n', 'N4', 'sb db vss vss', ('6u', '2u'), '12 um2, w/l 3: sized between matching and the mirror pole'),
    ('n', 'N3C', 'out tail sa vss', ('10u', '1u'), 'cascode gated by tail, w/l 10 puts its source near the diode voltage'),
    ('n', 'N4C', 'pg tail sb vss', ('10u', '1u'), 'cascode gated by tail, w/l 10 puts its source near the diode voltage'),
    ('p', 'P1', 'pg pgate vdd vdd', ('1u', '2u'), 'small area for the mirror pole, l 2 um for output resistance'),
    ('p', 'P2', 'out pgate vdd vdd', ('1u', '2u'), 'small area for the mirror pole, l 2 um for output resistance'),
    ('p', 'PSW', 'pgate pd pg vdd', ('0.3u', '0.13u'), 'closes the diode of P1, opened in power-down so that P1 cannot feed the nmos leakage'),
    ('p', 'PEN', 'pgate en vdd vdd', ('0.3u', '1u'), 'holds the mirror off in power-down, where the nmos side leaks 70 nA at ff_hot'),
]

if __name__ == "__main__":
    main("wlr_ota", PORTS, DEVICES)
