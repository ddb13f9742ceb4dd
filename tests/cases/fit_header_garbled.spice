* tt
.temp 25
.param vdd=0.7
.param rscale=1.0
.param wires=1
