* Loop blocks with digital pins, for the logic bench

* Dual-modulus divider
.subckt div_digital in n0 n1 n2 n3 mod rst out delay=40p

* Take the carry 11 ps late; N comes late from the logic. A digital net between two blocks
* keeps the 11 ps of the dac_bridge and adc_bridge pair it replaces (10 ps to mid-rail, 1 ps
* to sense).
Alate mod dmod late
.model late d_buffer rise_delay=11p fall_delay=11p

* Count in Verilog
Acore [rst dmod n3 n2 n1 n0 in] [dout] core
.model core d_cosim simulation="@MODELDIR@/div_model.so" delay={delay}

* Drive the output with real edges
Adrive [dout] [out] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends div_digital

* First-order modulator
* Every d_cosim instance in a deck needs its own irreversible number: the divider keeps 1.
.subckt sdm_digital clk f0 f1 f2 f3 rst carry
Acore [rst f3 f2 f1 f0 clk] [carry] core
.model core d_cosim simulation="@MODELDIR@/sdm_model.so" delay=30p irreversible=2
.ends sdm_digital

* Tri-state detector
.subckt pfd_digital ref fb en up upb dn dnb up_late dn_late reset_delay=60p

* Take the enable 11 ps late, and give the lock window its pulses 11 ps late
Alateen en den late
Alateup dup up_late late
Alatedn ddn dn_late late
.model late d_buffer rise_delay=11p fall_delay=11p

* Two flip-flops with a delayed common reset
Ahigh one high
.model high d_pullup
Aup one ref null reset dup dupb flop
Adn one fb null reset ddn ddnb flop
.model flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p

* The AND carries all of the reset path against the dead zone but the flip-flop's 20 ps
Aboth [dup ddn] both both_high
.model both_high d_and rise_delay={reset_delay-20p} fall_delay=1p
Aoff den denb off
.model off d_inverter rise_delay=1p fall_delay=1p
Areset [both denb] reset any
.model any d_or rise_delay=1p fall_delay=1p

* Drive the pump with real edges
Adrive [dup dupb ddn ddnb] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends pfd_digital

* Lock window
.subckt lockwin_digital ref up dn wide tw=1.3n

* A pulse of either sign still high tw after it rose sets the flag. The window is a
* transport delay, because an inertial one lost its cancellations in the loop decks.
Aany [up dn] pulse any
.model any d_or rise_delay=1p fall_delay=1p
Adelay pulse delayed window
.model window d_buffer rise_delay={tw} fall_delay={tw}
Aboth [pulse delayed] late both
.model both d_and rise_delay=1p fall_delay=1p

* Clear 70 ps after each rising reference edge, unless a wide pulse still holds the set
Aclear ref clear clear_delay
.model clear_delay d_buffer rise_delay=70p fall_delay=70p
Alow low ground
.model ground d_pulldown
Aflag low clear late low wide wideb flag
.model flag d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.ends lockwin_digital

* Control logic, the RTL itself through Verilator
.subckt ctrl_digital ref reset_n reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_we standby fdiv wide reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5
+ reg_rdata6 reg_rdata7 lock band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3

* Take wide 11 ps late
Alatewide wide dwide late
.model late d_buffer rise_delay=11p fall_delay=11p

* One input and one output vector, most significant bit first
Acore [reset_n reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we standby dwide fdiv ref]
+ [reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 lock
+ dband3 dband2 dband1 dband0 dcode3 dcode2 dcode1 dcode0 dhold dforce1 dforce0 drun drestart
+ dn3 dn2 dn1 dn0 df3 df2 df1 df0] core
.model core d_cosim simulation="@MODELDIR@/ctrl_model.so" delay=50p irreversible=3

* Hand N and F to the divider and modulator 11 ps late
Alaten0 dn0 n0 late
Alaten1 dn1 n1 late
Alaten2 dn2 n2 late
Alaten3 dn3 n3 late
Alatef0 df0 f0 late
Alatef1 df1 f1 late
Alatef2 df2 f2 late
Alatef3 df3 f3 late

* Drive the core's controls with real edges
Adrive [dband3 dband2 dband1 dband0 dcode3 dcode2 dcode1 dcode0 dhold dforce1 dforce0 drun drestart]
+ [band3 band2 band1 band0 code3 code2 code1 code0 hold force1 force0 run restart] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends ctrl_digital
