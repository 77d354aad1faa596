# ---------------------------------------------------------------------------
# infeasible.limits.toml  A spec that no sizes can meet
# ---------------------------------------------------------------------------
# The area limit lies below the smallest cell that the layout generator can
# draw (about 17.7 um2 with every device at 0.42 by 0.35 um).
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "hold_snm"
figure = "hold.snm_mv"
cell   = "sram10t"
min    = 250
unit   = "mV"

[[spec]]
name   = "cell_area"
figure = "sram10t.area_um2"
max    = 5
unit   = "um2"
