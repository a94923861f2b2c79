* Half-rate Alexander phase detector

* Each UP and DN output is one AOI gate on the latch outputs and their
* complements, so every edge reaches the pump after a single gate. There is no
* clock here to retime with, so we leave the XORs ungated. For about 62 ps of
* every 250 ps period an output compares a new sample with one from the
* previous edge. On the preamble that repeats the right decision, and on random
* data the wrong windows of UP and DN are equal in length and uncorrelated with
* the phase, so they add a small zero-mean dither and no offset.

* A start near half a UI can leave both data slicers on the same level while
* the edge slicers read the preamble's bits (d0 = d180, the edge sample apart
* from both). UP and DN of that half then fire together and cancel, and the loop
* can hang there for many UI. Each half has a breaker that sees this state and,
* once it has lasted about 0.2 to 0.45 ns, holds DN low, so UP alone moves the
* clock away. The stale windows show the same picture on random data for up to
* 125 ps (a late decision after a run, an early one before a run), which is why
* the breaker goes through an RC filter and a low-threshold inverter. Taking d0
* into the DN gate directly would have changed the charge of those decisions by
* 30 to 50 %.
.subckt alexander_pd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* up0 = d0 xor e90
Nup0_pa up0_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: the 2-high stack then matches a 1-fin inverter
Nup0_pb up0_p e90 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_pc up0 d0b up0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_pd up0 e90b up0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_na up0 d0 up0_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: matches the pull-up
Nup0_nb up0_n1 e90 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_nc up0 d0b up0_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_nd up0_n2 e90b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_up0 up0 vss {0.15f*cap_scale*wire_scale}
Cw_up0_p up0_p vss {0.15f*cap_scale*wire_scale}
Cw_up0_n1 up0_n1 vss {0.15f*cap_scale*wire_scale}
Cw_up0_n2 up0_n2 vss {0.15f*cap_scale*wire_scale}

* dn0 = e90 xor d180, held low by the breaker
Ndn0_ph dn0_h hold0 vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins: static, so it can be wide and cost the 3-high stack little
Ndn0_pa dn0_p e90 dn0_h vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: with the hold device and the pair below, the rise matches the UP gates'
Ndn0_pb dn0_p d180 dn0_h vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ as above
Ndn0_pc dn0 e90b dn0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as in the UP gates, so the output carries the same drain as before
Ndn0_pd dn0 d180b dn0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_na dn0 e90 dn0_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: same pull-down as the UP gates
Ndn0_nb dn0_n1 d180 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nc dn0 e90b dn0_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nd dn0_n2 d180b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nh dn0 hold0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: only pulls the output low once the hold is up, and adds little drain
Cw_dn0 dn0 vss {0.15f*cap_scale*wire_scale}
Cw_dn0_h dn0_h vss {0.15f*cap_scale*wire_scale}
Cw_dn0_p dn0_p vss {0.15f*cap_scale*wire_scale}
Cw_dn0_n1 dn0_n1 vss {0.15f*cap_scale*wire_scale}
Cw_dn0_n2 dn0_n2 vss {0.15f*cap_scale*wire_scale}

* dn0 breaker
Nbrk0_na brk0_b d0 brk0_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a 3-high stack into the filter, light on the slicers
Nbrk0_nb brk0_n1 d180 brk0_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_nc brk0_n2 e90b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_nd brk0_b d0b brk0_n3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_ne brk0_n3 d180b brk0_n4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_nf brk0_n4 e90 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_pa brk0_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: recharges the filter through the release device
Nbrk0_pb brk0_p d180 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_pc brk0_p e90b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_pd brk0_b d0b brk0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_pe brk0_b d180b brk0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk0_pf brk0_b e90 brk0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Rbrk0_filter brk0_b brk0_f {20k*res_scale}
Cbrk0_filter brk0_f vss {10f*cap_scale}
Nbrk0_release brk0_f brk0_f brk0_b vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: diode across the resistor, so the hold drops within about 1.5 UI of a valid state
Nhold0_p hold0 brk0_f vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins against 6: trips low, well below the dip of a stale window
Nhold0_n hold0 brk0_f vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Cw_brk0_b brk0_b vss {0.15f*cap_scale*wire_scale}
Cw_brk0_n1 brk0_n1 vss {0.15f*cap_scale*wire_scale}
Cw_brk0_n2 brk0_n2 vss {0.15f*cap_scale*wire_scale}
Cw_brk0_n3 brk0_n3 vss {0.15f*cap_scale*wire_scale}
Cw_brk0_n4 brk0_n4 vss {0.15f*cap_scale*wire_scale}
Cw_brk0_p brk0_p vss {0.15f*cap_scale*wire_scale}
Cw_brk0_f brk0_f vss {0.15f*cap_scale*wire_scale}
Cw_hold0 hold0 vss {0.15f*cap_scale*wire_scale}

* up1 = d180 xor e270
Nup1_pa up1_p d180 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same gate as up0
Nup1_pb up1_p e270 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_pc up1 d180b up1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_pd up1 e270b up1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_na up1 d180 up1_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_nb up1_n1 e270 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_nc up1 d180b up1_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_nd up1_n2 e270b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_up1 up1 vss {0.15f*cap_scale*wire_scale}
Cw_up1_p up1_p vss {0.15f*cap_scale*wire_scale}
Cw_up1_n1 up1_n1 vss {0.15f*cap_scale*wire_scale}
Cw_up1_n2 up1_n2 vss {0.15f*cap_scale*wire_scale}

* dn1 = e270 xor d0 (next period), held low by the breaker
Ndn1_ph dn1_h hold1 vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Ndn1_pa dn1_p e270 dn1_h vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ as above
Ndn1_pb dn1_p d0 dn1_h vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ as above
Ndn1_pc dn1 e270b dn1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_pd dn1 d0b dn1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_na dn1 e270 dn1_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nb dn1_n1 d0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nc dn1 e270b dn1_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nd dn1_n2 d0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nh dn1 hold1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1_h dn1_h vss {0.15f*cap_scale*wire_scale}
Cw_dn1_p dn1_p vss {0.15f*cap_scale*wire_scale}
Cw_dn1_n1 dn1_n1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1_n2 dn1_n2 vss {0.15f*cap_scale*wire_scale}

* dn1 breaker
Nbrk1_na brk1_b d180 brk1_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_nb brk1_n1 d0 brk1_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_nc brk1_n2 e270b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_nd brk1_b d180b brk1_n3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_ne brk1_n3 d0b brk1_n4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_nf brk1_n4 e270 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pa brk1_p d180 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pb brk1_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pc brk1_p e270b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pd brk1_b d180b brk1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pe brk1_b d0b brk1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbrk1_pf brk1_b e270 brk1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Rbrk1_filter brk1_b brk1_f {20k*res_scale}
Cbrk1_filter brk1_f vss {10f*cap_scale}
Nbrk1_release brk1_f brk1_f brk1_b vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nhold1_p hold1 brk1_f vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nhold1_n hold1 brk1_f vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Cw_brk1_b brk1_b vss {0.15f*cap_scale*wire_scale}
Cw_brk1_n1 brk1_n1 vss {0.15f*cap_scale*wire_scale}
Cw_brk1_n2 brk1_n2 vss {0.15f*cap_scale*wire_scale}
Cw_brk1_n3 brk1_n3 vss {0.15f*cap_scale*wire_scale}
Cw_brk1_n4 brk1_n4 vss {0.15f*cap_scale*wire_scale}
Cw_brk1_p brk1_p vss {0.15f*cap_scale*wire_scale}
Cw_brk1_f brk1_f vss {0.15f*cap_scale*wire_scale}
Cw_hold1 hold1 vss {0.15f*cap_scale*wire_scale}

.ends alexander_pd
