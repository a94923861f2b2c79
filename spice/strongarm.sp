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
* intn is part of the trim gain, so this size sets the trim range at ff with passives
* high together with the bias below. 2 fins make the gain rise steeply with code.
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

* Trim bias
* vbn sees one static gate. Every trim source mirrors one local diode, so a threshold
* error in the bias chain scales the whole DAC and leaves its steps alone.
* 1 fin: 5 uA from the shared reference
Nbiasref pbias vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
* 14 fins: 0.36 uA per mirror fin
Nbiasdiode pbias pbias vdd vdd pmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_edge+end_edge} pdej={14*fin_edge+end_edge}
* 17 fins: 6 uA into the diode, sets the trim range (about +-225 mV at ff with passives
* high, the weakest case)
Nbiashi bias pbias vdd vdd pmos_lvt l=20n nfin=17 asej={17*fin_area} adej={17*fin_area} psej={17*fin_edge+end_edge} pdej={17*fin_edge+end_edge}
* 1 fin slvt with 23 kohm: the type, density and drop of the bit 3 source
Ndiodehi bias bias diode_src vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdiode diode_src vss {23k*res_scale}
Cbias bias vss {10f*cap_scale}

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

* Sign select
* The code is applied as sign and magnitude: a positive code sinks from intp, a negative
* code sinks the one's complement of t6..t0 from intn, and a half unit always sits on the
* active side. Code -1 and code 0 then differ by one unit, with no major carry at zero.
* The idle bank gets its bias pulled to vss, so none of its sources can conduct.
* 1 fin: the bank bias nodes are static gates
Nsignp bias_p t7 bias vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp bias_p t7 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nsignn bias_n t7b bias vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn bias_n t7b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cbiasp bias_p vss {20f*cap_scale}
Cbiasn bias_n vss {20f*cap_scale}

* Trim sources into intp
* Every source has about 0.15 V across its resistor, so a 15 mV threshold error moves its
* current by under 10 % instead of the 30 to 40 % of a bare subthreshold source. More drop
* is worse: the charged source nodes then empty into intp late in evaluation and flatten
* the steps around code 0 (at 0.15 V the step from 0 to 1 is already half the one from
* -1 to 0 at tt).
* Bits 3 to 6 run 6.5 uA a fin at tt and scale in fins and resistance. Bits 0 to 2 are
* single slvt fins at a lower density. The half unit is rvt, because a slvt fin would need
* so much resistance that its charged source node cancels its current, and the step from
* code -1 to code 0 then disappears. The resistors of the half unit and bits 0 to 2 are
* set by simulation for binary weight at tt, within 22 % at ss and ff.
Nhalfp intp bias_p halfp vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rhalfp halfp vss {320k*res_scale}
Nsrcp0 intp gatep0 srcp0 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegp0 srcp0 vss {350k*res_scale}
Nsrcp1 intp gatep1 srcp1 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegp1 srcp1 vss {152k*res_scale}
Nsrcp2 intp gatep2 srcp2 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegp2 srcp2 vss {63k*res_scale}
Nsrcp3 intp gatep3 srcp3 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegp3 srcp3 vss {24k*res_scale}
Nsrcp4 intp gatep4 srcp4 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Rdegp4 srcp4 vss {12k*res_scale}
Nsrcp5 intp gatep5 srcp5 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Rdegp5 srcp5 vss {6k*res_scale}
Nsrcp6 intp gatep6 srcp6 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Rdegp6 srcp6 vss {3k*res_scale}

* Gate switches for intp
* Each bit is switched at its gate. A switch in the source would leave an off bit's
* source node floating near the bias, and its charge would reach intp the same way.
* The gate capacitors hold the bias against the intp swing coupled through Cgd. Without
* them the on bits lose current during evaluation and the range shrinks by about 13 %.
* 4 to 18 fF: 2 fF per source fin plus 2 fF for the wire and switch
* 1 fin: static gates
Nswp0 gatep0 t0 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp0 gatep0 t0b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep0 gatep0 vss {4f*cap_scale}
Nswp1 gatep1 t1 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp1 gatep1 t1b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep1 gatep1 vss {4f*cap_scale}
Nswp2 gatep2 t2 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp2 gatep2 t2b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep2 gatep2 vss {4f*cap_scale}
Nswp3 gatep3 t3 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp3 gatep3 t3b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep3 gatep3 vss {4f*cap_scale}
Nswp4 gatep4 t4 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp4 gatep4 t4b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep4 gatep4 vss {6f*cap_scale}
Nswp5 gatep5 t5 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp5 gatep5 t5b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep5 gatep5 vss {10f*cap_scale}
Nswp6 gatep6 t6 bias_p vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffp6 gatep6 t6b vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgatep6 gatep6 vss {18f*cap_scale}

* Trim sources into intn
Nhalfn intn bias_n halfn vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rhalfn halfn vss {320k*res_scale}
Nsrcn0 intn gaten0 srcn0 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegn0 srcn0 vss {350k*res_scale}
Nsrcn1 intn gaten1 srcn1 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegn1 srcn1 vss {152k*res_scale}
Nsrcn2 intn gaten2 srcn2 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegn2 srcn2 vss {63k*res_scale}
Nsrcn3 intn gaten3 srcn3 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Rdegn3 srcn3 vss {24k*res_scale}
Nsrcn4 intn gaten4 srcn4 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Rdegn4 srcn4 vss {12k*res_scale}
Nsrcn5 intn gaten5 srcn5 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Rdegn5 srcn5 vss {6k*res_scale}
Nsrcn6 intn gaten6 srcn6 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Rdegn6 srcn6 vss {3k*res_scale}

* Gate switches for intn
Nswn0 gaten0 t0b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn0 gaten0 t0 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten0 gaten0 vss {4f*cap_scale}
Nswn1 gaten1 t1b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn1 gaten1 t1 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten1 gaten1 vss {4f*cap_scale}
Nswn2 gaten2 t2b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn2 gaten2 t2 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten2 gaten2 vss {4f*cap_scale}
Nswn3 gaten3 t3b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn3 gaten3 t3 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten3 gaten3 vss {4f*cap_scale}
Nswn4 gaten4 t4b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn4 gaten4 t4 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten4 gaten4 vss {6f*cap_scale}
Nswn5 gaten5 t5b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn5 gaten5 t5 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten5 gaten5 vss {10f*cap_scale}
Nswn6 gaten6 t6b bias_n vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Noffn6 gaten6 t6 vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cgaten6 gaten6 vss {18f*cap_scale}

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
Cw_pbias pbias vss {0.15f*cap_scale*wire_scale}
Cw_bias bias vss {0.15f*cap_scale*wire_scale}
Cw_diode_src diode_src vss {0.15f*cap_scale*wire_scale}
Cw_bias_p bias_p vss {0.15f*cap_scale*wire_scale}
Cw_bias_n bias_n vss {0.15f*cap_scale*wire_scale}
Cw_t0b t0b vss {0.15f*cap_scale*wire_scale}
Cw_t1b t1b vss {0.15f*cap_scale*wire_scale}
Cw_t2b t2b vss {0.15f*cap_scale*wire_scale}
Cw_t3b t3b vss {0.15f*cap_scale*wire_scale}
Cw_t4b t4b vss {0.15f*cap_scale*wire_scale}
Cw_t5b t5b vss {0.15f*cap_scale*wire_scale}
Cw_t6b t6b vss {0.15f*cap_scale*wire_scale}
Cw_t7b t7b vss {0.15f*cap_scale*wire_scale}
Cw_halfp halfp vss {0.15f*cap_scale*wire_scale}
Cw_srcp0 srcp0 vss {0.15f*cap_scale*wire_scale}
Cw_srcp1 srcp1 vss {0.15f*cap_scale*wire_scale}
Cw_srcp2 srcp2 vss {0.15f*cap_scale*wire_scale}
Cw_srcp3 srcp3 vss {0.15f*cap_scale*wire_scale}
Cw_srcp4 srcp4 vss {0.15f*cap_scale*wire_scale}
Cw_srcp5 srcp5 vss {0.15f*cap_scale*wire_scale}
Cw_srcp6 srcp6 vss {0.15f*cap_scale*wire_scale}
Cw_gatep0 gatep0 vss {0.15f*cap_scale*wire_scale}
Cw_gatep1 gatep1 vss {0.15f*cap_scale*wire_scale}
Cw_gatep2 gatep2 vss {0.15f*cap_scale*wire_scale}
Cw_gatep3 gatep3 vss {0.15f*cap_scale*wire_scale}
Cw_gatep4 gatep4 vss {0.15f*cap_scale*wire_scale}
Cw_gatep5 gatep5 vss {0.15f*cap_scale*wire_scale}
Cw_gatep6 gatep6 vss {0.15f*cap_scale*wire_scale}
Cw_halfn halfn vss {0.15f*cap_scale*wire_scale}
Cw_srcn0 srcn0 vss {0.15f*cap_scale*wire_scale}
Cw_srcn1 srcn1 vss {0.15f*cap_scale*wire_scale}
Cw_srcn2 srcn2 vss {0.15f*cap_scale*wire_scale}
Cw_srcn3 srcn3 vss {0.15f*cap_scale*wire_scale}
Cw_srcn4 srcn4 vss {0.15f*cap_scale*wire_scale}
Cw_srcn5 srcn5 vss {0.15f*cap_scale*wire_scale}
Cw_srcn6 srcn6 vss {0.15f*cap_scale*wire_scale}
Cw_gaten0 gaten0 vss {0.15f*cap_scale*wire_scale}
Cw_gaten1 gaten1 vss {0.15f*cap_scale*wire_scale}
Cw_gaten2 gaten2 vss {0.15f*cap_scale*wire_scale}
Cw_gaten3 gaten3 vss {0.15f*cap_scale*wire_scale}
Cw_gaten4 gaten4 vss {0.15f*cap_scale*wire_scale}
Cw_gaten5 gaten5 vss {0.15f*cap_scale*wire_scale}
Cw_gaten6 gaten6 vss {0.15f*cap_scale*wire_scale}

.ends strongarm
