* Ring oscillator with bias

.subckt vco vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf
xbias vdd vss ref nbias ring_bias
xgm vdd vss ref vctrl nbias ptune ring_gm
xheader vdd vss ptune vr runb ring_header
xselect vdd vss band0 band1 band2 band3 run sel0 sel1 sel2 sel3 runb ring_select

* Stop stage first, four NANDs held enabled
xstage1 vr vss node5 run node1 sel0 sel1 sel2 sel3 ring_stage
xstage2 vr vss node1 vdd node2 sel0 sel1 sel2 sel3 ring_stage
xstage3 vr vss node2 vdd node3 sel0 sel1 sel2 sel3 ring_stage
xstage4 vr vss node3 vdd node4 sel0 sel1 sel2 sel3 ring_stage
xstage5 vr vss node4 vdd node5 sel0 sel1 sel2 sel3 ring_stage

* Taps on every node to keep the loads equal
xtap1 vdd vss node1 spare1 ring_tap
xtap2 vdd vss node2 spare2 ring_tap
xtap3 vdd vss node3 out_div ring_tap
xtap4 vdd vss node4 spare4 ring_tap
xtap5 vdd vss node5 out_buf ring_tap
.ends
