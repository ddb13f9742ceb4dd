* Ring oscillator, ports and stage 3 as the assembly writes them

.subckt vco vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf
xbias vdd vss ref nbias ring_bias
xstage3 vr vss node2 vdd node3 sel0 sel1 sel2 sel3 ring_stage
.ends
