# ---------------------------------------------------------------------------
# studied.sizes.yaml  First sized cell with the studied read gate
# ---------------------------------------------------------------------------
# The 22.31 um2 cell with only TR changed: MNR nfet_01v8 0.42/2.50 um and
# MPR pfet_01v8 0.85/0.35 um, the read-stable starting point of the
# read-stability work. Its layout is 7.19 by 4.02 um.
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
  MNR: {flavour: nfet_01v8,     w: 0.42, l: 2.50}
  MPR: {flavour: pfet_01v8,     w: 0.85, l: 0.35}
