* A header as signoff writes one, without the kit's models
.option seed=1 gmin=1e-15 abstol=1e-15
.temp 25
.param vdd=0.4
