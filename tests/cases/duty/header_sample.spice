* a sample's header in the form that signoff writes, shortened
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3
.temp 105.0
.param vdd=1.71
