* Behavioural ring oscillator
.subckt vco_model vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf
Nring vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf ring_card
.model ring_card vco_model
.ends vco_model
