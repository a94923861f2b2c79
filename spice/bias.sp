* bias: resistor-referenced vbn for the receiver's current mirrors

.subckt bias wake vbn vdd vss

* wake inverter
Nwake_p wake_b wake vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control, no speed needed
Nwake_n wake_b wake vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control, no speed needed
Cw_wake_b wake_b vss {0.15f*cap_scale*wire_scale}

* reference branch
* The current is (vdd - Vgs)/R, so it follows 1/res_scale and moves about 5 % per 35 mV of supply.
Nenable top wake_b vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 0.3 kohm on, small beside Rref
Rref top vbn {17.3k*res_scale}
Ndiode vbn vbn vss vss nmos_lvt l=20n nfin=4 $ 4 fins: the shared vbn reference, 5 uA a fin
Cw_top top vss {0.15f*cap_scale*wire_scale}
Cw_vbn vbn vss {0.15f*cap_scale*wire_scale}

* sleep clamp
* Pull vbn to vss in sleep so every mirror is off within nanoseconds, not after the diode leaks it down.
Nclamp vbn wake_b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: only discharges mirror gates

.ends bias
