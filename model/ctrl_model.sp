* Control logic, the RTL itself through Verilator
* The register port, reset, standby and lock face the tile's logic, so they are digital
* nodes; only the pins that face the analog core pass through bridges.
.subckt ctrl_model vdd vss ref reset_n reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_we standby fdiv wide reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5
+ reg_rdata6 reg_rdata7 lock band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3
Cref ref vss 0.3f
Cfdiv fdiv vss 0.3f

* Sense the analog inputs at mid-rail
Asense [wide fdiv ref] [dwide dfdiv dref] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* One input and one output vector, most significant bit first. Every d_cosim instance in
* a deck needs its own irreversible number; the divider and the modulator hold 1 and 2.
Acore [reset_n reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we standby dwide dfdiv dref]
+ [reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 lock
+ dband3 dband2 dband1 dband0 dcode3 dcode2 dcode1 dcode0 dhold dforce1 dforce0 drun drestart
+ dn3 dn2 dn1 dn0 df3 df2 df1 df0] core
.model core d_cosim simulation="@MODELDIR@/ctrl_model.so" delay=50p irreversible=3

* Drive the core's controls with real edges
Adrive [dband3 dband2 dband1 dband0 dcode3 dcode2 dcode1 dcode0 dhold dforce1 dforce0 drun
+ drestart dn3 dn2 dn1 dn0 df3 df2 df1 df0]
+ [band3 band2 band1 band0 code3 code2 code1 code0 hold force1 force0 run restart n3 n2 n1 n0
+ f3 f2 f1 f0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends ctrl_model
