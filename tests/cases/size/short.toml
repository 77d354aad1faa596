# ---------------------------------------------------------------------------
# short.toml  Two benches of the sign-off, for the short sizing test
# ---------------------------------------------------------------------------
# The short sizing refines on the hold and leakage benches alone, so that it
# ends in about a minute on two cores. The other rows fall to the hand model.
include = "signoff/sram10t.limits.toml"

[[bench]]
name = "hold"
deck = "benches/hold.sp"
post = "PYTHONPATH=src .venv/bin/python -m alybitsizer.snm snm_mv hold_forward.txt hold_backward.txt"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"
