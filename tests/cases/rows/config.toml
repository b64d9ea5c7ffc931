include = ["tests/cases/rows/limits.toml"]

[[spec]]
name = "settle"
figure = "bench.settle"
unit = "us"
min = 0
