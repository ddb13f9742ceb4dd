* Dual-modulus divider, 6 to 13

.subckt div vdd vss in n0 n1 n2 n3 mod rst out
xcell0 vdd vss in p0 mo1 rst rstb c1 mo0 div_tspc23
xcell1 vdd vss c1 p1 mo2 rst rstb c2 mo1 div_tspc23
* The last cell parks in its output-edge state while ext is low (ratios 6 and 7)
xcell2 vdd vss c2 p2 ext rst rstb mo2 div_tspc23_last
* The carry adds to N within the cycle that its fdiv edge starts
xinc vdd vss n0 n1 n2 n3 mod p0 p1 p2 ext div_inc
xdrv vdd vss rst mo0 rstb out div_drv
.ends
