include = "tests/cases/rows/limits.toml"

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 4.0
about = "a delay (transistors)"
