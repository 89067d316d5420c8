* typical
.param vdd=1.8
