offset: held differential output at zero input, one mismatch sample
.param MC_MM_SWITCH=1
.option seed=2 reltol=1e-3
.end
