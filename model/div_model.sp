* Behavioural dual-modulus divider
.subckt div_model vdd vss in n0 n1 n2 n3 mod rst out delay=40p
Cin in vss 0.3f

* Sense inputs at mid-rail
Asense [rst mod n3 n2 n1 n0 in] [drst dmod dn3 dn2 dn1 dn0 din] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Count in Verilog
Acore [drst dmod dn3 dn2 dn1 dn0 din] [dout] core
.model core d_cosim simulation="@MODELDIR@/div_model.so" delay={delay}

* Drive the output with real edges
Adrive [dout] [out] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends div_model
