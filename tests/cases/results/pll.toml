include = "tests/cases/results/pll.limits.toml"

[[bench]]
name = "dco"
deck = "benches/dco.sp"

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"
cell = ["eurilo_dco", "eurilo_dtc"]

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
unit = "ps"
about = "integrated jitter, estimate (model noise budget)"

[[cell]]
name = "eurilo_dco"
layout = "build/layout/{cell}.gds"
