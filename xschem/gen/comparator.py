from place import main

PORTS = "ihr trip pd bias vdd vss".split()

DEVICES = []
for i in range(1, 3):
    DEVICES.append(('p', 'Mb%d' % i, 'bias bias vdd vdd', ('1u', '2u'), 'bias diode unit, 50 nA'))
for i in range(1, 3):
    DEVICES.append(('p', 'Mm%d' % i, 'nd bias vdd vdd', ('1u', '2u'), 'copies the bias into the sink diode'))
for i in range(1, 6):
    DEVICES.append(('n', 'Md%d' % i, 'nd nd vss vss', ('0.15u', '20u'), 'diode unit, narrow and long so Vgs stays above 4 Ut at ff_hot'))
DEVICES += [
    ('n', 'Mk', 'ihr nd vss vss', ('0.15u', '20u'), 'one unit, k = 0.2'),
    ('c', 'Cint', 'ihr vss', ('4.8e-6', '4.8e-6'), '35 fF, trip and release in 1 to 3 us'),
    ('p', 'Mcs', 't1 ihr vdd vdd', ('1u', '1u'), 'turns off once ihr is within about 0.3 V of vdd'),
    ('n', 'Mcl', 't1 nd vss vss', ('0.15u', '20u'), 'one unit as load'),
    ('p', 'Mip1', 'np pd vdd vdd', ('1u', '0.13u'), 'nor with pd, trip low in power-down'),
    ('p', 'Mip2', 'trip t1 np vdd', ('1u', '0.13u'), 'nor, drives the logic input'),
    ('n', 'Min1', 'trip t1 vss vss', ('0.5u', '0.13u'), 'nor, drives the logic input'),
    ('n', 'Min2', 'trip pd vss vss', ('0.5u', '0.13u'), 'nor with pd'),
    ('n', 'Mpd', 'nd pd vss vss', ('0.3u', '1u'), 'holds the sinks off in power-down'),
    ('n', 'Mclr', 'ihr pd vss vss', ('0.15u', '20u'), 'clears ihr in power-down, long for 1 nA leakage at ff_hot'),
]

if __name__ == "__main__":
    main("comparator", PORTS, DEVICES)
