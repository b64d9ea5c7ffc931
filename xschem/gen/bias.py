from place import main

PORTS = "iref pd tail_fi1 tail_fi2 bias_dac bias_hc bias_cmp vdd vss".split()

DEVICES = [
    ('n', 'MNREF', 'iref iref vss vss', ('0.5u', '16u'), 'iref diode'),
    ('n', 'MNDAC', 'bias_dac iref vss vss', ('0.5u', '16u'), 'dac reference, 1x'),
    ('n', 'MNTAIL', 'tail_gate iref vss vss', ('0.5u', '16u'), 'feeds the tail diode, 1x'),
    ('n', 'MNHC', 'bias_hc iref vss vss', ('0.3u', '40u'), '0.25x by length, within 10 % over corners'),
    ('n', 'MNCMP', 'bias_cmp iref vss vss', ('0.3u', '110u'), '0.1x by length'),
    ('p', 'MPREF', 'tail_gate tail_gate vdd vdd', ('20u', '4u', 4), 'tail diode'),
    ('p', 'MPT1', 'tail_fi1 tail_gate vdd vdd', ('20u', '4u', 4), 'tail of fi1'),
    ('p', 'MPT2', 'tail_fi2 tail_gate vdd vdd', ('20u', '4u', 4), 'tail of fi2'),
    ('n', 'MNPD', 'iref pd vss vss', ('0.5u', '0.5u'), 'holds iref and the nmos line at vss'),
    ('p', 'MPPD', 'tail_gate pd_n vdd vdd', ('0.6u', '0.5u'), 'holds the tail line at vdd'),
    ('p', 'MPIPD', 'pd_n pd vdd vdd', ('0.6u', '0.5u'), 'pd inverter, long for low leakage'),
    ('n', 'MNIPD', 'pd_n pd vss vss', ('0.3u', '0.5u'), None),
    ('w', 'CIREF', 'iref vss', '10f', 'nmos gate line'),
    ('w', 'CTAIL', 'tail_gate vss', '10f', 'pmos gate line'),
]

if __name__ == "__main__":
    main("bias", PORTS, DEVICES)
