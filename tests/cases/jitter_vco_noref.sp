* Ring oscillator with the port list it had before the reference input

.subckt vco vdd vss vctrl band0 band1 band2 band3 run out_div out_buf
xstage3 vr vss node2 vdd node3 sel0 sel1 sel2 sel3 ring_stage
.ends
