Narvo control-node capacitance: idle charge pump and VCO input at the held ctrl, 1 MHz to 10 GHz
.include header.spice
.include cells.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
vwake wake 0 {vdd}
vlow low 0 0
xbias wake vbn vdd 0 bias

* Pump idle, detector outputs low
xcp low low low low g0 g1 g2 g3 low low vbn ctrl vdd 0 charge_pump
xvco ctrl band0 band1 band2 band3 wake s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 vco
cw_ctrl ctrl 0 {0.15f*cap_scale*wire_scale}

vhold ctrl 0 dc {ctrl_v} ac 1

.control
op
ac dec 4 1meg 10g
let cap = -imag(i(vhold))/(2*pi*frequency)
print cap
quit
.endc
.end
