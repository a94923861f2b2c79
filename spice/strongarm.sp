* StrongARM slicer with SR output latch and 8-bit signed offset trim
.subckt strongarm inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Clocked tail and input pair
* 20 fins: with the junctions in, the integrating nodes need more current to reach
* 35 ps at ss, and the pin stays under the 3 fF that the clock buffer is loaded with
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge}
* 8 fins slvt: strong inversion at a 0.45 V common mode, and gm to discharge the
* junctions of the integrating nodes (4 fins leave 46 ps at ss)
Ninp intp inp tail vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Ninn intn inn tail vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}

* Regenerative latch
* 4 fins slvt: match the stronger input pair
Nlatp outn outp intp vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nlatn outp outn intn vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
* 2 fins: less drain junction on outp and outn, the NMOS pair does the early regeneration
Nplp outn outp vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Npln outp outn vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}

* Reset
* 3 fins slvt: carries the trim current while clk is low. The droop it leaves on intp or
* intn is most of the trim gain, so this size sets the trim range at ff with passives
* high together with the reference below. 2 fins make the gain rise steeply with code.
Nrip intp clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Nrin intn clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
* 1 fin: ample for the reset phase, and 2 fins slow the regeneration at ss
Nrop outp clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nron outn clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* SR latch
* The latch outputs drive only inverters and PMOS gates that sit in the same state at the
* end of every reset, so the held q and qb put no memory back onto outp and outn.
* 2/1 fins: light load on outp and outn
Nsetp set_q outn vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nsetn set_q outn vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nrstp reset_q outp vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nrstn reset_q outp vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
* 5 fins: 2 fF of next stage against the keeper, 7 fins gain nothing at ss
Nqup q outn vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge}
Nqdn q reset_q vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge}
Nqbup qb outp vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge}
Nqbdn qb set_q vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge}
* 1 fin rvt keeper: holds q and qb through reset, weak enough to lose to the drivers
Nkeepqp q qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nkeepqn q qb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nkeepbp qb q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nkeepbn qb q vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* Trim reference
* The bit currents are the cascode source voltage over the bit resistors. That voltage is
* Iref*Rreplica, and Iref comes from a PMOS with its gate at 0 V like the reset devices, so
* the current follows their drive over process, temperature and supply and the resistor
* spread cancels. The droop that turns the current into threshold scales with 1/drive, so
* the trim step spreads less over the corners than a current set by a resistor alone.
* 500 kohm and 1 fin: asleep is low while vbn is up, about 1.4 uA
Rawake vdd asleep {500k*res_scale}
Nawake asleep vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
* 1 fin rvt: about 15 uA at tt, and none in sleep
Nreference vcasc asleep vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
* 4 fins slvt with 20 kohm: the cascodes' density at mid scale, so their sources sit near
* Iref*Rreplica there
Nreplica vcasc vcasc replica_src vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Rreplica replica_src vss {20k*res_scale}
Cvcasc vcasc vss {20f*cap_scale}

* Clock inverse for the bank's top switches
* 2 and 1 fins: the top switches open before intp and intn fall far
Nclkbp clkb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nclkbn clkb clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* Code inverters
Ninvp0 t0b t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn0 t0b t0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp1 t1b t1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn1 t1b t1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp2 t2b t2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn2 t2b t2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp3 t3b t3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn3 t3b t3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp4 t4b t4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn4 t4b t4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp5 t5b t5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn5 t5b t5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp6 t6b t6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn6 t6b t6 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvp7 t7b t7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Ninvn7 t7b t7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* Bank select
* The idle bank's cascode gate is held at 0 V, so its source, bit nodes and resistors rest at
* ground. A bank cut at its foot instead floated on leakage and lost operating points.
* 1 fin each: static gates
Nselp vcasc_p t7 vcasc vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp vcasc_p t7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nseln vcasc_n t7b vcasc vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn vcasc_n t7b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* Trim banks
* A positive code sinks from intp, a negative code sinks the one's complement of t6..t0
* from intn, and the idle bank's cascode is off. Each bit is a resistor from the bank's
* cascode source, switched at its foot, so no transistor sets a bit's weight and mismatch
* moves only the gain of a whole bank. The bank current flows only while clk is
* low, where it droops intp or intn through the reset PMOS. In evaluation the bank is
* cut off at the top: a cascode left on there returns its source charge into the
* integrating node late in the decision, by an amount that depends on the code.
* The resistors of bits 0 to 2 make up for their smaller share of switch resistance.

* Bank into intp
* 8 fins slvt: passes the full bank current from a drooped intp at ff with passives high
Nisop intp clkb casc_p vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
* 12 fins slvt: its source falls by about half over the codes, and fewer fins cost the
* range at ff with passives high
Ncascp casc_p vcasc_p sink_p vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
* a quarter of bit 0: the bank that switches at zero adds the rest of that step
Rhalfp sink_p vss {1200k*res_scale}
* bit switches of 1 fin up to bit 2, then 2 fins per 8 units: 7 % of the bit resistor
Rbitp0 sink_p bit_p0 {315k*res_scale}
Nbitp0 bit_p0 t0 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitp1 sink_p bit_p1 {155k*res_scale}
Nbitp1 bit_p1 t1 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitp2 sink_p bit_p2 {75k*res_scale}
Nbitp2 bit_p2 t2 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitp3 sink_p bit_p3 {37.5k*res_scale}
Nbitp3 bit_p3 t3 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Rbitp4 sink_p bit_p4 {18.75k*res_scale}
Nbitp4 bit_p4 t4 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Rbitp5 sink_p bit_p5 {9.38k*res_scale}
Nbitp5 bit_p5 t5 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Rbitp6 sink_p bit_p6 {4.69k*res_scale}
Nbitp6 bit_p6 t6 vss vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge}

* Bank into intn
Nison intn clkb casc_n vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Ncascn casc_n vcasc_n sink_n vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Rhalfn sink_n vss {1200k*res_scale}
Rbitn0 sink_n bit_n0 {315k*res_scale}
Nbitn0 bit_n0 t0b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitn1 sink_n bit_n1 {155k*res_scale}
Nbitn1 bit_n1 t1b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitn2 sink_n bit_n2 {75k*res_scale}
Nbitn2 bit_n2 t2b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rbitn3 sink_n bit_n3 {37.5k*res_scale}
Nbitn3 bit_n3 t3b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Rbitn4 sink_n bit_n4 {18.75k*res_scale}
Nbitn4 bit_n4 t4b vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Rbitn5 sink_n bit_n5 {9.38k*res_scale}
Nbitn5 bit_n5 t5b vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Rbitn6 sink_n bit_n6 {4.69k*res_scale}
Nbitn6 bit_n6 t6b vss vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge}

* Wire loads
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_intp intp vss {0.15f*cap_scale*wire_scale}
Cw_intn intn vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_set_q set_q vss {0.15f*cap_scale*wire_scale}
Cw_reset_q reset_q vss {0.15f*cap_scale*wire_scale}
Cw_q q vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_asleep asleep vss {0.15f*cap_scale*wire_scale}
Cw_vcasc vcasc vss {0.15f*cap_scale*wire_scale}
Cw_vcasc_p vcasc_p vss {0.15f*cap_scale*wire_scale}
Cw_vcasc_n vcasc_n vss {0.15f*cap_scale*wire_scale}
Cw_replica_src replica_src vss {0.15f*cap_scale*wire_scale}
Cw_clkb clkb vss {0.15f*cap_scale*wire_scale}
Cw_t0b t0b vss {0.15f*cap_scale*wire_scale}
Cw_t1b t1b vss {0.15f*cap_scale*wire_scale}
Cw_t2b t2b vss {0.15f*cap_scale*wire_scale}
Cw_t3b t3b vss {0.15f*cap_scale*wire_scale}
Cw_t4b t4b vss {0.15f*cap_scale*wire_scale}
Cw_t5b t5b vss {0.15f*cap_scale*wire_scale}
Cw_t6b t6b vss {0.15f*cap_scale*wire_scale}
Cw_t7b t7b vss {0.15f*cap_scale*wire_scale}
Cw_casc_p casc_p vss {0.15f*cap_scale*wire_scale}
Cw_sink_p sink_p vss {0.15f*cap_scale*wire_scale}
Cw_bit_p0 bit_p0 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p1 bit_p1 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p2 bit_p2 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p3 bit_p3 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p4 bit_p4 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p5 bit_p5 vss {0.15f*cap_scale*wire_scale}
Cw_bit_p6 bit_p6 vss {0.15f*cap_scale*wire_scale}
Cw_casc_n casc_n vss {0.15f*cap_scale*wire_scale}
Cw_sink_n sink_n vss {0.15f*cap_scale*wire_scale}
Cw_bit_n0 bit_n0 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n1 bit_n1 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n2 bit_n2 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n3 bit_n3 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n4 bit_n4 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n5 bit_n5 vss {0.15f*cap_scale*wire_scale}
Cw_bit_n6 bit_n6 vss {0.15f*cap_scale*wire_scale}

.ends strongarm
