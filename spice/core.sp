* BUSTAR analog core
.subckt bustar_core vdd vss ref band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3 clk_out fdiv wide

* detector and lock window
xhold vdd vss hold pfd_en core_inv
xpfd vdd vss ref fdiv pfd_en up upb dn dnb pfd
xlock vdd vss ref up dn wide lockwin

* pump, trim ladder and filter
xcp vdd vss up upb dn dnb code0 code1 code2 code3 hold vcp cp
xladder vdd vss force0 force1 vcp ladder
xlf vss vcp vctrl lf

* oscillator and output buffer
xvco vdd vss ref vctrl band0 band1 band2 band3 run ring_div ring_buf vco
xbuf vdd vss ring_buf clk_out buf

* divider and modulator
xdiv vdd vss ring_div n0 n1 n2 n3 carry restart fdiv div
xsdm vdd vss fdiv f0 f1 f2 f3 restart carry sdm
.ends
