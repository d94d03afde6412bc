* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.option seed=3
.temp 27
.param vdd=1.8
