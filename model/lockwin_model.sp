* Behavioural lock window
.subckt lockwin_model vdd vss ref up dn wide tw=1.3n

* Sense inputs at mid-rail
Asense [ref up dn] [dref dup ddn] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* A pulse of either sign still high tw after it rose sets the flag. The window is a
* transport delay, because an inertial one lost its cancellations in the loop decks.
Aany [dup ddn] pulse any
.model any d_or rise_delay=1p fall_delay=1p
Adelay pulse delayed window
.model window d_buffer rise_delay={tw} fall_delay={tw}
Aboth [pulse delayed] late both
.model both d_and rise_delay=1p fall_delay=1p

* Clear 70 ps after each rising reference edge, unless a wide pulse still holds the set
Aclear dref clear clear_delay
.model clear_delay d_buffer rise_delay=70p fall_delay=70p
Alow low ground
.model ground d_pulldown
Aflag low clear late low dwide dwideb flag
.model flag d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* Drive the output with real edges
Adrive [dwide] [wide] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends lockwin_model
