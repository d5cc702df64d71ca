kind = "models"

[[spec]]
name = "offset"
figure = "bench.offset_mv"
min = -2.0
max = 2.0
corners = ["tt", "ss_cold", "ff_hot"]
about = "an offset, every sample (extracted)"

[[spec]]
name = "spread"
figure = "bench.offset_mv"
statistic = "sigma"
about = "the offset's sigma (extracted)"
