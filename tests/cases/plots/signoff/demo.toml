# Made-up amplifier for the datasheet table tests
include = "signoff/demo.limits.toml"

[library]
cells = ["amp"]
schematic = "analog/{cell}.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "seqbench"
command = "sh tb/seqbench.sh"
cell = "amp"
no_corners = "a logic simulation"

[[spec]]
name = "leakage"
figure = "ac.ileak_na"
max = 100
unit = "nA"
corners = ["tt"]
at = {temp = 85}
reason = "stated at 85 C only"
about = "Leakage at 85 C"

[[spec]]
name = "sequencer_bench"
figure = "seqbench.failures"
max = 0
corners = ["tt"]
reason = "a logic simulation"
about = "Self-checking bench"

[[spec]]
name = "amp_area"
figure = "amp.area_um2"
stretch = true
unit = "um2"
about = "Area, reported"
