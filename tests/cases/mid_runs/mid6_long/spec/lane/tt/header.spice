* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param vtsigma=0.015
.param noise_rms=0.002
.param jitter_ui=0.02
