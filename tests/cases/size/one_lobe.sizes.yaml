# ---------------------------------------------------------------------------
# one_lobe.sizes.yaml  First signed-off cell, one-lobe read butterfly
# ---------------------------------------------------------------------------
# The 22.31 um2 cell of the first sizing. With Data_Out held at 0 V its
# read butterfly has one lobe at every corner, and it loses a stored 1 in a
# read into 250 fF at ss_cold.
cell: sram10t
devices:
  MN1: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.37}
  MP1: {flavour: pfet_01v8_lvt, w: 0.52, l: 0.42}
  MN2: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP2: {flavour: pfet_01v8_lvt, w: 0.83, l: 0.43}
  MNH: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPH: {flavour: pfet_01v8_lvt, w: 0.85, l: 0.35}
  MNW: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPW: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.43}
  MNR: {flavour: nfet_01v8,     w: 0.42, l: 0.86}
  MPR: {flavour: pfet_01v8,     w: 0.61, l: 0.35}
