# Small locked part for the datasheet table's tests
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "vpp_level"
figure = "regulation.vpp_avg"
min = 4.9
max = 5.1
unit = "V"
about = "VPP in regulation"
at = {iload = ["0", "1u"]}
