* Half-rate Alexander phase detector

* Each output is one AOI22 on the latch outputs and their complements, so every
* edge reaches the pump after a single gate. There is no clock here to retime
* with, so we leave the XORs ungated. For about 62 ps of every 250 ps period an
* output compares a new sample with one from the previous edge. On the preamble
* that repeats the right decision, and on random data the wrong windows of UP
* and DN are equal in length and uncorrelated with the phase, so they add a
* small zero-mean dither and no offset.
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

* dn0 = e90 xor d180
Ndn0_pa dn0_p e90 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same gate as up0
Ndn0_pb dn0_p d180 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_pc dn0 e90b dn0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_pd dn0 d180b dn0_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_na dn0 e90 dn0_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nb dn0_n1 d180 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nc dn0 e90b dn0_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nd dn0_n2 d180b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_dn0 dn0 vss {0.15f*cap_scale*wire_scale}
Cw_dn0_p dn0_p vss {0.15f*cap_scale*wire_scale}
Cw_dn0_n1 dn0_n1 vss {0.15f*cap_scale*wire_scale}
Cw_dn0_n2 dn0_n2 vss {0.15f*cap_scale*wire_scale}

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

* dn1 = e270 xor d0 (next period)
Ndn1_pa dn1_p e270 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same gate as up0
Ndn1_pb dn1_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_pc dn1 e270b dn1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_pd dn1 d0b dn1_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_na dn1 e270 dn1_n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nb dn1_n1 d0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nc dn1 e270b dn1_n2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nd dn1_n2 d0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1_p dn1_p vss {0.15f*cap_scale*wire_scale}
Cw_dn1_n1 dn1_n1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1_n2 dn1_n2 vss {0.15f*cap_scale*wire_scale}

.ends alexander_pd
