# ---------------------------------------------------------------------------
# infeasible.yaml  Operating conditions with an area limit out of reach
# ---------------------------------------------------------------------------
vdd:              1.2
data_out_load_ff: 50
limits:           tests/cases/size/infeasible.limits.toml
corners:
  - {name: tt, process: tt, temp: 27}
monte_carlo: {samples: 40, seed: 1, vdd: 0.9}
flavours: [nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt]
