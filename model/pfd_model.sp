* Behavioural tri-state detector
.subckt pfd_model vdd vss ref fb en up upb dn dnb reset_delay=60p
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

* The AND carries all of the reset path against the dead zone but the flip-flop's 20 ps
Aboth [dup ddn] both both_high
.model both_high d_and rise_delay={reset_delay-20p} fall_delay=1p
Aoff den denb off
.model off d_inverter rise_delay=1p fall_delay=1p
Areset [both denb] reset any
.model any d_or rise_delay=1p fall_delay=1p

* Drive the outputs with real edges
Adrive [dup dupb ddn ddnb] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends pfd_model
