* First-order modulator, modulus 16

.subckt sdm vdd vss clk f0 f1 f2 f3 rst carry

* Clock and reset drivers
xdrv vdd vss clk rst clock clockb reset resetb sdm_drv

* Accumulator adders, carry in of bit 0 tied low
xadd0 vdd vss q0 f0 vss s0 c1 sdm_fa
xadd1 vdd vss q1 f1 c1 s1 c2 sdm_fa
xadd2 vdd vss q2 f2 c2 s2 c3 sdm_fa
xadd3 vdd vss q3 f3 c3 s3 c4 sdm_fa

* Accumulator register, preset to 8
xreg0 vdd vss s0 clock clockb reset resetb q0 sdm_ff
xreg1 vdd vss s1 clock clockb reset resetb q1 sdm_ff
xreg2 vdd vss s2 clock clockb reset resetb q2 sdm_ff
xreg3 vdd vss s3 clock clockb reset resetb q3 sdm_ffs

* The sign bit's adder reduces to the carry of bit 3, so its flip-flop takes c4 directly.
xsign vdd vss c4 clock clockb reset resetb carry sdm_ff

.ends
