[[spec]]
name = "gain"
figure = "bench.gain"
min = 1.7
max = 2.3

[[spec]]
name = "current"
figure = "bench.current"
unit = "uA"
max = 10
