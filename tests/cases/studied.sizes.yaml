# ---------------------------------------------------------------------------
# sram10t.sizes.yaml  Device sizes of the 10T bitcell
# ---------------------------------------------------------------------------
# Written by alybitsizer.size with: alybitsizer size --hand-count 3000 --population 8 --generations 2 --seed 1 --start design/sram10t.sizes.yaml --compare doc/sizing.md --out design/sram10t.sizes.yaml
# The hand model scored 3000 candidates on the fits, and
# 23 of them were run in ngspice on the schematic netlist
# (529 runs at the seven corners of both locked files, seed 1).
# Worst figure of each row for this result, with the margin that the
# search held it to:
#   hold_snm                 392.6 mV   at fs_hot   (ngspice, limit at least 250, margin 25)
#   hold_snm_mc_mean           347 mV   at tt       (ngspice, limit at least 80, margin 40)
#   read_no_flip                 0      at tt       (ngspice, limit at most 0, margin 0)
#   write_time              0.4384 ns   at ss_cold  (ngspice, limit at most 1, margin 0.2)
#   hold_leakage            0.7281 nA   at tt       (ngspice, limit at most 1, margin 0.2)
#   hold_snm_mc500_mean        347 mV   at tt       (ngspice, limit at least 80, margin 40)
#   read_after_write             0      at tt       (ngspice, limit at most 0, margin 0)
#   read_no_flip_mc              0      at ff_hot   (ngspice, limit at most 0, margin 0)
#   read_margin_mc_mean      249.3 mV   at ff_hot   (ngspice, limit at least 0, margin 80)
#   write_time_mc           0.4384 ns   at ss_cold  (ngspice, limit at most 1, margin 0.2)
#   read_no_flip, Q from the trip point in a read      88.7 mV   at sf_cold  (ngspice, limit at least 0, margin 80)
#   write_time, hand-over margin    0.6796 ns   at ss_cold  (hand, limit at least 0, margin 0.2)
#   cell_area                22.31 um2  at -        (layout, limit at most 30, margin 0)
# Not judged here, because neither bench nor hand figure exists: pattern_errors.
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
