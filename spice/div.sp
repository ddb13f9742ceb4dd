* Dual-modulus divider, 6 to 13

.subckt div vdd vss in n0 n1 n2 n3 mod rst out
xcell0 vdd vss in m1 p0 vdd vss rst rstb p0 c1 m0 div_tspc23
xcell1 vdd vss c1 m2 p1 vdd vss rst rstb p1 c2 m1 div_tspc23
* Park the third cell (mod out high) while ext is low, so that it restarts in step at a change to 8 or more
xcell2 vdd vss c2 vdd p2e ext extb rst rstb p2e c3 m2 div_tspc23
xsync vdd vss in m0 mod rst rstb out mreg div_sync
xinc vdd vss n0 n1 n2 n3 mreg p0 p1 p2e ext extb div_inc
.ends
