* Behavioural first-order modulator
.subckt sdm_model vdd vss clk f0 f1 f2 f3 rst carry
Cclk clk vss 0.3f

* Sense inputs at mid-rail
Asense [rst f3 f2 f1 f0 clk] [drst df3 df2 df1 df0 dclk] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Accumulate in Verilog
* Every d_cosim instance in a deck needs its own irreversible number, or ngspice
* crashes, so the divider keeps the default 1 and the modulator takes 2.
Acore [drst df3 df2 df1 df0 dclk] [dcarry] core
.model core d_cosim simulation="@MODELDIR@/sdm_model.so" delay=30p irreversible=2

* Drive the output with real edges
Adrive [dcarry] [carry] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15
.ends sdm_model
