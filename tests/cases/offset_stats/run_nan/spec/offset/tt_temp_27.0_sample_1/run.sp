offset: held differential output at zero input, one mismatch sample
.param MC_MM_SWITCH=1
.option seed=1 reltol=1e-3
.end
