Narvo slicer clock to Q into the phase detector, for the detector's drivers
.include header.spice
.include cells.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
vlow low 0 0
vwake wake 0 {vdd}
xbias wake vbn vdd 0 bias

* Clock at the pin
* Two kit inverters give a real edge, as in the slicer bench.
vck ck0 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
ndrv1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=2
ndrv1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2
ndrv2p clk ck1 vdd vdd pmos_lvt l=20n nfin=4
ndrv2n clk ck1 0 0 nmos_lvt l=20n nfin=4
cw_clk clk 0 {2f*cap_scale*wire_scale}

* Data through the CTLE output resistance
rinp inp_drive inp 350
rinn inn_drive inn 350

* Slicer at trim code 0, loaded by the detector and a deserialiser input
xslicer inp inn clk q qb low low low low low low low low vbn vdd 0 strongarm
xpd q qb low vdd low vdd low vdd up0 dn0 up1 dn1 vdd 0 alexander_pd
cw_q q 0 {0.15f*cap_scale*wire_scale}
cw_qb qb 0 {0.15f*cap_scale*wire_scale}
cdes_q q 0 {deser_pin}

.control
set wr_singlescale
run
wrdata waves.txt v(clk) v(q) v(qb) v(inp)-v(inn)
quit
.endc
.end
