# ---------------------------------------------------------------------------
# leakage_binding.yaml  Operating conditions with hold_leakage_hot binding
# ---------------------------------------------------------------------------
# The project's spec file with its limits file swapped for one in which
# hold_leakage_hot binds. No candidate of the hand stage meets every row
# with it, and the sizer names the rows that conflict.
vdd:              1.2
data_out_load_ff: 50
limits:           tests/cases/size/leakage_binding.limits.toml
corners:
  - {name: tt,      process: tt, temp:  27}
  - {name: ss_cold, process: ss, temp: -40}
  - {name: ff_hot,  process: ff, temp:  85}
  - {name: sf_cold, process: sf, temp: -40}
  - {name: sf_hot,  process: sf, temp:  85}
  - {name: fs_cold, process: fs, temp: -40}
  - {name: fs_hot,  process: fs, temp:  85}
monte_carlo: {samples: 40, seed: 1, vdd: 0.9}
flavours: [nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt]
