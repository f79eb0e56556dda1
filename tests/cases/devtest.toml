# Layout primitives on a test cell. Run with --only drc,lvs, or signoff extract: it has no benches.
name = "devtest"
kind = "analog"
kit = "sky130"

[library]
cells = ["devtest"]
layout = "build/layout/{cell}.gds"
schematic = "tests/cases/{cell}.sp"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_n20C_1v62"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_085C_1v98"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
