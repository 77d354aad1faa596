# ---------------------------------------------------------------------------
# short.yaml  The CI corners alone, for a short sizing in the tests
# ---------------------------------------------------------------------------
vdd:              1.2
data_out_load_ff: 50
limits:           signoff/sram10t.limits.toml
corners:
  - {name: tt,      process: tt, temp:  27}
  - {name: ss_cold, process: ss, temp: -40}
  - {name: ff_hot,  process: ff, temp:  85}
monte_carlo: {samples: 4, seed: 1, vdd: 0.9}
flavours: [nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt]
