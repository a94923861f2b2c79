* Four-stage differential ring VCO with supply tuning

.subckt vco ctrl b0 b1 b2 b3 wake s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* wake inverter
Nwakep wakeb wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nwaken wakeb wake vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* tuning reference
* Both reference paths are set mostly by their resistors, so ctrl's share of the reference, and with
* it Kvco, holds over process and resistor spread. The ctrl path has a foot of its own. On the fixed
* path's foot its source sat 0.09 V up, the control device was near threshold at 0.25 V, and Kvco at
* ff almost doubled across the window.
Nctrl vg ctrl degen vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: well on at 0.25 V, so Rdegen sets a near-linear slope
Rdegen degen ctrlfoot {3300*res_scale}   $ 3.3 kohm: ctrl moves the reference by 15 to 20 % over 0.25 to 0.44 V, Kvco near 2 GHz/V
Nctrlfoot ctrlfoot wake vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}   $ cuts the ctrl path in sleep
Nfixed vg vdd fixedsrc vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}   $ slvt, 24 fins: Rfixed, not the device, sets most of the fixed current
Rfixed fixedsrc tail {1300*res_scale}   $ 1.3 kohm: the fixed current follows the resistor spread as ctrl's does, so ff with passives high keeps its span
Nfoot tail wake vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}   $ cuts the reference in sleep
Nvgoff vg wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ holds the fingers off in sleep

* coarse bands, b3 and b2
* The upper two code bits switch the mirror's diode in steps of about 1.42, and b1 and b0 add fingers
* in steps of 8.5, 8.6 and 7.2 %. Every band step is then 4.5 to 6 % of the frequency, against a span
* of 7 to 12 % over ctrl 0.25 to 0.44 V, so adjacent bands overlap by about 40 % at every corner.
Ndiode vg vg vdd vdd pmos_lvt l=20n nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_edge+end_edge} pdej={60*fin_edge+end_edge}   $ coarse code 3: ss with doubled wire loads reaches 4 GHz in band 14 or 15
Nseg1 seg1 vg vdd vdd pmos_lvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_edge+end_edge} pdej={26*fin_edge+end_edge}   $ on below coarse code 3, 86 fins in all
Nsw1 seg1 and32 vg vdd pmos_lvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_edge+end_edge} pdej={26*fin_edge+end_edge}   $ switch as wide as its segment: drop well under the diode's
Nseg2 seg2 vg vdd vdd pmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge}   $ on below coarse code 2, 122 fins
Nsw2 seg2 b3 vg vdd pmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge}
Nseg3 seg3 vg vdd vdd pmos_lvt l=20n nfin=51 asej={51*fin_area} adej={51*fin_area} psej={51*fin_edge+end_edge} pdej={51*fin_edge+end_edge}   $ on at coarse code 0 only, 173 fins: ff still finds 4 GHz in band 0
Nsw3 seg3 or32 vg vdd pmos_lvt l=20n nfin=51 asej={51*fin_area} adej={51*fin_area} psej={51*fin_edge+end_edge} pdej={51*fin_edge+end_edge}

* coarse decode
Nnanda nand32 b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnandb nand32 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnandc nand32 b3 nandm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnandd nandm b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nand32p and32 nand32 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nand32n and32 nand32 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnora norm b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnorb nor32 b2 norm vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnorc nor32 b3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nnord nor32 b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nor32p or32 nor32 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nor32n or32 nor32 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* fine bands, b1 and b0
Ninv0p bb0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninv0n bb0 b0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Npass0 g0 bb0 vg vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ gate node only, no DC current
Noff0 g0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninv1p bb1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninv1n bb1 b1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Npass1 g1 bb1 vg vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noff1 g1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* ring supply fingers
Nbase vring vg vdd vdd pmos_lvt l=20n nfin=118 asej={118*fin_area} adej={118*fin_area} psej={118*fin_edge+end_edge} pdej={118*fin_edge+end_edge}   $ 118 fins: fingers of 10 and 21 give fine steps of 8.5, 8.6 and 7.2 %
Nfinger0 vring g0 vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_edge+end_edge} pdej={10*fin_edge+end_edge}
Nfinger1 vring g1 vdd vdd pmos_lvt l=20n nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_edge+end_edge} pdej={21*fin_edge+end_edge}
Nsleep vring wakeb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ drains the ring supply in sleep
Cdecap vring vss {50f*cap_scale}   $ 50 fF: at 200 fF the ring supply lagged ctrl by about 2 UI at ss, a third of the loop delay

* stage 1, crossed input
Nm1pp s1p s4n vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}   $ slvt ring: 4 GHz at 0.34 V of ring supply at tt, which leaves the fingers 0.25 V at ss with doubled wires
Nm1pn s1p s4n vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nm1np s1n s4p vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm1nn s1n s4p vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nl1pp s1p s1n vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}   $ latch a third of the main inverter: holds s1p, s1n complementary
Nl1pn s1p s1n vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nl1np s1n s1p vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl1nn s1n s1p vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}

* stage 2
Nm2pp s2p s1p vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm2pn s2p s1p vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nm2np s2n s1n vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm2nn s2n s1n vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nl2pp s2p s2n vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl2pn s2p s2n vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nl2np s2n s2p vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl2nn s2n s2p vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}

* stage 3
Nm3pp s3p s2p vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm3pn s3p s2p vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nm3np s3n s2n vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm3nn s3n s2n vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nl3pp s3p s3n vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl3pn s3p s3n vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nl3np s3n s3p vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl3nn s3n s3p vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}

* stage 4
Nm4pp s4p s3p vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm4pn s4p s3p vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nm4np s4n s3n vring vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge}
Nm4nn s4n s3n vss vss nmos_slvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge}
Nl4pp s4p s4n vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl4pn s4p s4n vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nl4np s4n s4p vring vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nl4nn s4n s4p vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}

* stage loads
* The ring is loaded with gate capacitance rather than plain capacitors, which spread 20 % each way and would widen the band range the code must cover.
Nload1p vdd s1p vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}   $ about 5 fF: the band code reaches 4 GHz with the ring's clock wires doubled
Nload1n vdd s1n vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload2p vdd s2p vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload2n vdd s2n vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload3p vdd s3p vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload3n vdd s3n vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload4p vdd s4p vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}
Nload4n vdd s4n vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge}

* sleep clamps and start-up seed
* A perfectly symmetric ring powers up in its common mode and may never oscillate in simulation. Every ring node is clamped low in sleep, and s1p is released a few picoseconds after the others, so the ring starts from a differential state every time.
Nlate1p wakem wakeb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nlate1n wakem wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nlate2p wakel wakem vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nlate2n wakel wakem vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp1p s1p wakel vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin on every node: negligible next to the stage load
Nclamp1n s1n wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp2p s2p wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp2n s2n wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp3p s3p wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp3n s3n wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp4p s4p wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nclamp4n s4n wakeb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* wire loads
Cw_wakeb wakeb vss {0.15f*cap_scale*wire_scale}
Cw_wakem wakem vss {0.15f*cap_scale*wire_scale}
Cw_wakel wakel vss {0.15f*cap_scale*wire_scale}
Cw_vg vg vss {0.15f*cap_scale*wire_scale}
Cw_fixedsrc fixedsrc vss {0.15f*cap_scale*wire_scale}
Cw_ctrlfoot ctrlfoot vss {0.15f*cap_scale*wire_scale}
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_degen degen vss {0.15f*cap_scale*wire_scale}
Cw_vring vring vss {0.15f*cap_scale*wire_scale}
Cw_seg1 seg1 vss {0.15f*cap_scale*wire_scale}
Cw_seg2 seg2 vss {0.15f*cap_scale*wire_scale}
Cw_seg3 seg3 vss {0.15f*cap_scale*wire_scale}
Cw_nand32 nand32 vss {0.15f*cap_scale*wire_scale}
Cw_nandm nandm vss {0.15f*cap_scale*wire_scale}
Cw_and32 and32 vss {0.15f*cap_scale*wire_scale}
Cw_nor32 nor32 vss {0.15f*cap_scale*wire_scale}
Cw_norm norm vss {0.15f*cap_scale*wire_scale}
Cw_or32 or32 vss {0.15f*cap_scale*wire_scale}
Cw_bb0 bb0 vss {0.15f*cap_scale*wire_scale}
Cw_bb1 bb1 vss {0.15f*cap_scale*wire_scale}
Cw_g0 g0 vss {0.15f*cap_scale*wire_scale}
Cw_g1 g1 vss {0.15f*cap_scale*wire_scale}
Cw_s1p s1p vss {2f*cap_scale*wire_scale}
Cw_s1n s1n vss {2f*cap_scale*wire_scale}
Cw_s2p s2p vss {2f*cap_scale*wire_scale}
Cw_s2n s2n vss {2f*cap_scale*wire_scale}
Cw_s3p s3p vss {2f*cap_scale*wire_scale}
Cw_s3n s3n vss {2f*cap_scale*wire_scale}
Cw_s4p s4p vss {2f*cap_scale*wire_scale}
Cw_s4n s4n vss {2f*cap_scale*wire_scale}

.ends vco
