* Behavioural charge pump
.subckt cp_model vdd vss up upb dn dnb code0 code1 code2 code3 hold out
+ iunit={250n*vdd/0.7/rscale}
Npump vdd vss up upb dn dnb code0 code1 code2 code3 hold out pump_card
.model pump_card cp_model iunit={iunit}
.ends cp_model
