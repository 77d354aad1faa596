# ---------------------------------------------------------------------------
# first_cut.sizes.yaml  First cut of the 10T cell, for fixed test figures
# ---------------------------------------------------------------------------
# The sizes of the 10T cell before the size stage existed. The ngspice
# figures that the hand-model tests compare with were run on these sizes,
# and their two hold lobes differ by more than 5%, so a swap of the lobes
# between the hold bench and the lone inverter pair cannot pass unseen.
cell: sram10t
devices:
  MN1: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP1: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.70}
  MN2: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MP2: {flavour: pfet_01v8_lvt, w: 0.84, l: 0.45}
  MNH: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPH: {flavour: pfet_01v8_lvt, w: 0.84, l: 0.35}
  MNW: {flavour: nfet_01v8_lvt, w: 0.42, l: 0.35}
  MPW: {flavour: pfet_01v8_lvt, w: 0.42, l: 0.55}
  MNR: {flavour: nfet_01v8,     w: 0.42, l: 1.00}
  MPR: {flavour: pfet_01v8,     w: 0.42, l: 0.35}
