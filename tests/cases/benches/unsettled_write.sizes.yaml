# ---------------------------------------------------------------------------
# unsettled_write.sizes.yaml  Weak pull-ups that leave a written 0 part-way
# ---------------------------------------------------------------------------
# The studied cell with standard pull-ups, MP1 pfet_01v8 0.42/0.42 um and
# MP2 pfet_01v8 0.42/0.43 um. At ss_cold a written 0 hangs at 0.39 V, with X
# beside Q, from 1 ns to 9 ns after W falls, and at sf_cold it creeps from
# 0.40 V to 0.47 V. A check of Q against vdd/2 alone counts that bit as held
# and prints t90_ns. The read straight after the write then loses the bit.
cell: sram10t
devices:
  MN1: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.37}
  MP1: {flavour: pfet_01v8,     w: 0.42, l: 0.42}
  MN2: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP2: {flavour: pfet_01v8,     w: 0.42, l: 0.43}
  MNH: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPH: {flavour: pfet_01v8_lvt, w: 0.85, l: 0.35}
  MNW: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPW: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.43}
  MNR: {flavour: nfet_01v8,     w: 0.42, l: 2.50}
  MPR: {flavour: pfet_01v8,     w: 0.85, l: 0.35}
