# ---------------------------------------------------------------------------
# locked_rows.toml  Locked rows of the CI run, copied for the tests
# ---------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.2
temp    = 85

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------
[[spec]]
name   = "hold_snm"
about  = "Hold SNM, smaller lobe"
figure = "hold.snm_mv"
cell   = "sram10t"
min    = 250
unit   = "mV"

[[spec]]
name      = "hold_snm_mc_mean"
about     = "Hold SNM at 0.9 V, mean of 40 mismatch samples"
figure    = "hold.snm_mv"
cell      = "sram10t"
samples   = 40
statistic = "mean"
at        = {vdd = 0.9}
min       = 80
unit      = "mV"

[[spec]]
name      = "hold_snm_mc_sigma"
about     = "Hold SNM at 0.9 V, sigma of 40 mismatch samples"
figure    = "hold.snm_mv"
cell      = "sram10t"
samples   = 40
statistic = "sigma"
at        = {vdd = 0.9}
stretch   = true
unit      = "mV"

[[goal]]
figure = "hold_snm_mc_4sigma"
value  = "spec.hold_snm_mc_mean - 4 * spec.hold_snm_mc_sigma"
min    = 80

[[spec]]
name   = "read_no_flip"
about  = "Flips in 16 reads, Data_Out at the opposite rail, 50 fF"
figure = "read_disturb.flips"
cell   = "sram10t"
max    = 0

[[spec]]
name   = "write_time"
about  = "W to Q at 90 % of the swing, worst of write 0 and write 1"
figure = "write.t90_ns"
cell   = "sram10t"
max    = 1.0
unit   = "ns"

[[spec]]
name    = "hold_leakage"
about   = "Hold leakage per cell"
figure  = "leakage.ileak_na"
cell    = "sram10t"
corners = ["tt"]
reason  = "hold leakage is specified at tt and 27 C"
max     = 1.0
unit    = "nA"

[[spec]]
name   = "cell_area"
about  = "Bitcell area, bounding box"
figure = "sram10t.area_um2"
max    = 30
unit   = "um2"

[[spec]]
name   = "pattern_errors"
about  = "Read errors of the 8x8 pattern test"
figure = "pattern.errors"
cell   = "sram10t_8x8"
max    = 0

# ---------------------------------------------------------------------------
# Stretch rows
# ---------------------------------------------------------------------------
[[spec]]
name    = "read_access"
about   = "R to Data_Out at 50 %, worst edge"
figure  = "access.t50_ns"
cell    = "sram10t"
at      = {cload = ["250f", "500f", "750f", "1000f"]}
stretch = true
unit    = "ns"

[[spec]]
name    = "cell_area_dense"
about   = "Bitcell area, dense target"
figure  = "sram10t.area_um2"
max     = 20
stretch = true
unit    = "um2"

[[spec]]
name    = "hold_leakage_hot"
about   = "Hold leakage per cell at 85 C"
figure  = "leakage.ileak_na"
cell    = "sram10t"
corners = ["ff_hot"]
reason  = "the hot leakage row is specified at 85 C"
max     = 1.0
stretch = true
unit    = "nA"

[[spec]]
name    = "read_snm"
about   = "Read SNM of the 10T cell, smaller lobe"
figure  = "read.snm_mv"
cell    = "sram10t"
stretch = true
unit    = "mV"

[[spec]]
name    = "peer_read_snm"
about   = "Read SNM of the 6T peer, smaller lobe"
figure  = "peer_read.snm_mv"
cell    = "sram6t"
stretch = true
unit    = "mV"

[[spec]]
name    = "write_trip"
about   = "Data_In level that flips the cell with W asserted"
figure  = "write_trip.trip_mv"
cell    = "sram10t"
stretch = true
unit    = "mV"

[[spec]]
name    = "retention_voltage"
about   = "Data retention voltage"
figure  = "retention.drv_mv"
cell    = "sram10t"
stretch = true
unit    = "mV"
