# Small configuration for the datasheet table's tests
include = "limits.toml"

[[bench]]
name = "regulation"
deck = "benches/regulation.sp"

[[bench]]
name = "tmbench"
command = "true"
no_corners = "logic"

[[spec]]
name = "delay_mismatch"
figure = "detector_block.delay_ns"
max = 200
unit = "ns"
samples = 20
about = "Comparator decision"

[[spec]]
name = "logic_bench"
figure = "tmbench.failures"
max = 0
about = "Test-mode bench failures"
