* Ring oscillator with its ports reordered

.subckt vco vdd vss band0 band1 band2 band3 vctrl run out_div out_buf
xstage3 vr vss node2 vdd node3 sel0 sel1 sel2 sel3 ring_stage
.ends
