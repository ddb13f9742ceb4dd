* Behavioural trim ladder
.subckt ladder_model vdd vss force0 force1 out
Nladder vdd vss force0 force1 out ladder_card
.model ladder_card ladder_model rstring={12k*rscale} ron=1k
.ends ladder_model
