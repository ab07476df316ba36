include = "tests/cases/datasheet/config.limits.toml"

[[spec]]
name = "ratio"
figure = "core.ic1_over_iref"
min = 36
max = 44
about = "Ic1 / Iref"

[[spec]]
name = "model_nf"
figure = "model.nf_error_db"
max = 0.5
unit = "dB"
about = "model NF against ngspice"
