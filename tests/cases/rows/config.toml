include = "tests/cases/rows/limits.toml"

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 4.0
about = "a delay (transistors)"

[[spec]]
name = "hiss"
figure = "bench.noise_mv"
max = 0.6
about = "input noise, an estimate from .noise (transistors)"
