# ---------------------------------------------------------------------------
# start.sizes.yaml  Starting sizes of the short sizing test
# ---------------------------------------------------------------------------
# The sized cell of the first sizing run with MPW lengthened to 0.50 um, so
# that the hand model's leakage at tt (0.56 nA) clears the first stage's
# margin and the short run has one candidate that meets every hand row.
cell: sram10t
devices:
  MN1: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP1: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.40}
  MN2: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP2: {flavour: pfet_01v8_lvt, w: 0.84, l: 0.43}
  MNH: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPH: {flavour: pfet_01v8_lvt, w: 0.84, l: 0.35}
  MNW: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPW: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.50}
  MNR: {flavour: nfet_01v8,     w: 0.42, l: 0.86}
  MPR: {flavour: pfet_01v8,     w: 0.42, l: 0.35}
