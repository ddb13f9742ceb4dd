* Behavioural tri-state detector
.subckt pfd_model vdd vss ref fb en up upb dn dnb
Cref ref vss 0.3f
Cfb fb vss 0.3f

* Sense inputs at mid-rail
Asense [ref fb en] [dref dfb den] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Two flip-flops with a delayed common reset
Ahigh one high
.model high d_pullup
Aup one dref null reset dup dupb flop
Adn one dfb null reset ddn ddnb flop
.model flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p

* The AND carries 40 ps of the 60 ps reset delay against the dead zone
Aboth [dup ddn] both both_high
.model both_high d_and rise_delay=40p fall_delay=1p
Aoff den denb off
.model off d_inverter rise_delay=1p fall_delay=1p
Areset [both denb] reset any
.model any d_or rise_delay=1p fall_delay=1p

* Drive the outputs with real edges
Adrive [dup dupb ddn ddnb] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends pfd_model
