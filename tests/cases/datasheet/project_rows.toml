# ---------------------------------------------------------------------------
# project_rows.toml  Project rows of the CI configuration, copied for the tests
# ---------------------------------------------------------------------------
# A bench that reads fewer bits than its plan must fail, so the bits read
# are held to the plan's count, 64 for each of its ten patterns.
[[spec]]
name   = "pattern_bits_read"
about  = "Bits read by the 8x8 pattern test, against the count of its plan"
figure = "pattern.bits_read"
cell   = "sram10t_8x8"
min    = 640
max    = 640

# The reads of the pattern test last 150 ns. The slowest read must leave
# a third of that window, so that a slower read gate fails here before its
# bits do.
[[spec]]
name   = "pattern_read_settle"
about  = "Slowest read of the pattern test, R at 50% to Data_Out at 90% or 10% of vdd"
figure = "pattern.settle_ns"
cell   = "sram10t_8x8"
max    = 100
unit   = "ns"

# A read straight after a write must not restore the old bit. The write
# bench asserts R 0.5 ns after W falls, with Data_Out at the old value.
[[spec]]
name   = "read_after_write"
about  = "Bits lost by a read 0.5 ns after a write, Data_Out at the old value"
figure = "write.read_after_write_flips"
cell   = "sram10t"
max    = 0

# Read stability and the write under mismatch, at the CI corner where the
# read margin of the sized cell is least. Every sample must hold its bit,
# and Q must stay 4 sigma clear of the trip point of inverter 1.
[[spec]]
name    = "read_no_flip_mc"
about   = "Flips in 16 reads of each value, every one of 40 mismatch samples"
figure  = "read_disturb.flips"
cell    = "sram10t"
samples = 40
corners = ["ss_cold"]
reason  = "the read margin of the sized cell is least at ss_cold among the CI corners"
max     = 0

[[spec]]
name      = "read_margin_mc_mean"
about     = "Closest approach of Q to the trip point in a read, mean of 40 samples"
figure    = "read_disturb.margin_mv"
cell      = "sram10t"
samples   = 40
statistic = "mean"
corners   = ["ss_cold"]
reason    = "the read margin of the sized cell is least at ss_cold among the CI corners"
min       = 0
unit      = "mV"

[[spec]]
name      = "read_margin_mc_sigma"
about     = "Closest approach of Q to the trip point in a read, sigma of 40 samples"
figure    = "read_disturb.margin_mv"
cell      = "sram10t"
samples   = 40
statistic = "sigma"
corners   = ["ss_cold"]
reason    = "the read margin of the sized cell is least at ss_cold among the CI corners"
stretch   = true
unit      = "mV"

[[goal]]
figure = "read_margin_mc_4sigma"
value  = "spec.read_margin_mc_mean - 4 * spec.read_margin_mc_sigma"
min    = 0

# A read must keep the bit whatever the load on Data_Out, so the read
# butterfly keeps two lobes with Data_Out held at either rail, at every
# corner and under mismatch.
[[spec]]
name   = "read_snm_any_load"
about  = "Read SNM with Data_Out held at either rail, smallest of four lobes"
figure = "read.snm_mv"
cell   = "sram10t"
min    = 1
unit   = "mV"

[[spec]]
name      = "read_snm_mc_mean"
about     = "Read SNM with Data_Out held at either rail, mean of 40 samples"
figure    = "read.snm_mv"
cell      = "sram10t"
samples   = 40
statistic = "mean"
corners   = ["ss_cold"]
reason    = "the read SNM of the sized cell is least at ss_cold among the CI corners"
min       = 1
unit      = "mV"

[[spec]]
name      = "read_snm_mc_sigma"
about     = "Read SNM with Data_Out held at either rail, sigma of 40 samples"
figure    = "read.snm_mv"
cell      = "sram10t"
samples   = 40
statistic = "sigma"
corners   = ["ss_cold"]
reason    = "the read SNM of the sized cell is least at ss_cold among the CI corners"
stretch   = true
unit      = "mV"

[[goal]]
figure = "read_snm_mc_4sigma"
value  = "spec.read_snm_mc_mean - 4 * spec.read_snm_mc_sigma"
min    = 0

[[spec]]
name    = "write_time_mc"
about   = "Write of each edge with the bit held after TH closes, every one of 40 mismatch samples"
figure  = "write.t90_ns"
cell    = "sram10t"
samples = 40
corners = ["ss_cold"]
reason  = "the write of a 1 binds at ss and -40 C"
max     = 1.0
unit    = "ns"
