* Centring DAC, buffered R-2R
.subckt centring_dac c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Why a buffered ladder
* A resistor string with a tree decoder needs about 1000 transistors, and a bare
* ladder or string with the 2 kohm source resistance that settles C1 in 200 ns
* draws well over 0.05 mW. We use a high-value R-2R ladder with inverter leg
* drivers on the rails (about 40 transistors, under 2 uA) and a unity-gain OTA,
* whose 1/gm is the source resistance that C1 sees.

* Leg drivers
Nbuf0_p c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static input
Nbuf0_n c0_b c0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nleg0_p leg0 c0_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: on-resistance under 1 % of the 2R leg
Nleg0_n leg0 c0_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nbuf1_p c1_b c1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf1_n c1_b c1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg1_p leg1 c1_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg1_n leg1 c1_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf2_p c2_b c2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf2_n c2_b c2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg2_p leg2 c2_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg2_n leg2 c2_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf3_p c3_b c3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf3_n c3_b c3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg3_p leg3 c3_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg3_n leg3 c3_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf4_p c4_b c4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf4_n c4_b c4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg4_p leg4 c4_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg4_n leg4 c4_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf5_p c5_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf5_n c5_b c5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg5_p leg5 c5_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg5_n leg5 c5_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf6_p c6_b c6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf6_n c6_b c6 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg6_p leg6 c6_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg6_n leg6 c6_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nbuf7_p c7_b c7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nbuf7_n c7_b c7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as bit 0
Nleg7_p leg7 c7_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nleg7_n leg7 c7_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nterm_n leg_term vdd vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ dummy driver, matches the leg on-resistance
Cw_c0_b c0_b vss {0.15f*cap_scale*wire_scale}
Cw_c1_b c1_b vss {0.15f*cap_scale*wire_scale}
Cw_c2_b c2_b vss {0.15f*cap_scale*wire_scale}
Cw_c3_b c3_b vss {0.15f*cap_scale*wire_scale}
Cw_c4_b c4_b vss {0.15f*cap_scale*wire_scale}
Cw_c5_b c5_b vss {0.15f*cap_scale*wire_scale}
Cw_c6_b c6_b vss {0.15f*cap_scale*wire_scale}
Cw_c7_b c7_b vss {0.15f*cap_scale*wire_scale}
Cw_leg0 leg0 vss {0.15f*cap_scale*wire_scale}
Cw_leg1 leg1 vss {0.15f*cap_scale*wire_scale}
Cw_leg2 leg2 vss {0.15f*cap_scale*wire_scale}
Cw_leg3 leg3 vss {0.15f*cap_scale*wire_scale}
Cw_leg4 leg4 vss {0.15f*cap_scale*wire_scale}
Cw_leg5 leg5 vss {0.15f*cap_scale*wire_scale}
Cw_leg6 leg6 vss {0.15f*cap_scale*wire_scale}
Cw_leg7 leg7 vss {0.15f*cap_scale*wire_scale}
Cw_leg_term leg_term vss {0.15f*cap_scale*wire_scale}

* R-2R ladder
Rterm leg_term node0 {1000k*res_scale}
Rleg0 leg0 node0 {1000k*res_scale}
Rser0 node0 node1 {500k*res_scale}
Rleg1 leg1 node1 {1000k*res_scale}
Rser1 node1 node2 {500k*res_scale}
Rleg2 leg2 node2 {1000k*res_scale}
Rser2 node2 node3 {500k*res_scale}
Rleg3 leg3 node3 {1000k*res_scale}
Rser3 node3 node4 {500k*res_scale}
Rleg4 leg4 node4 {1000k*res_scale}
Rser4 node4 node5 {500k*res_scale}
Rleg5 leg5 node5 {1000k*res_scale}
Rser5 node5 node6 {500k*res_scale}
Rleg6 leg6 node6 {1000k*res_scale}
Rser6 node6 node7 {500k*res_scale}
Rleg7 leg7 node7 {1000k*res_scale}
Cw_node0 node0 vss {0.15f*cap_scale*wire_scale}
Cw_node1 node1 vss {0.15f*cap_scale*wire_scale}
Cw_node2 node2 vss {0.15f*cap_scale*wire_scale}
Cw_node3 node3 vss {0.15f*cap_scale*wire_scale}
Cw_node4 node4 vss {0.15f*cap_scale*wire_scale}
Cw_node5 node5 vss {0.15f*cap_scale*wire_scale}
Cw_node6 node6 vss {0.15f*cap_scale*wire_scale}

* Range scaling
* The ladder spans the rails. Rup and Rdown halve its slope and lift code 0
* to 2/7 of vdd (0.2 V at 0.7 V), so the output tracks vdd like a divider
* reference would.
Rup vdd node7 {878.4k*res_scale}
Rdown node7 vss {1182.1k*res_scale}
Cfilter node7 vss {200f*cap_scale} $ holds the 250 kohm ladder output against kicks through the input pair
Cw_node7 node7 vss {0.15f*cap_scale*wire_scale}

* Bias
Rbias vdd bias {80k*res_scale} $ about 5 uA at tt
Nbias bias bias vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: diode for the tail mirror
Cw_bias bias vss {0.15f*cap_scale*wire_scale}

* Buffer
Ntail tail bias vss vss nmos_lvt l=20n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_edge+end_edge} pdej={44*fin_edge+end_edge} $ 11 times the diode: about 50 uA, 1/gm near 2 kohm at ss
Nin_p mirror node7 tail vss nmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ 128 fins: deep subthreshold, so the tail keeps 27 mV at a 0.2 V input at ss and -40 C, where 64 fins left 19 mV and C1 1.6 mV off after 200 ns
Nin_n out out tail vss nmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ as above
Nload_d mirror mirror vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: low Vsg keeps the pair out of triode at 0.55 V
Nload_o out mirror vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as above
Ccomp out vss {500f*cap_scale} $ keeps the buffer stable with the preset switch open
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_mirror mirror vss {0.15f*cap_scale*wire_scale}

.ends centring_dac
