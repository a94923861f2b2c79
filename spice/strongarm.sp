* StrongARM slicer with SR output latch and 8-bit signed offset trim
.subckt strongarm inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd vss

* Clocked tail and input pair
* 12 fins: clock to Q 32 ps at ss for 20 mV in
Ntail tail clk vss vss nmos_slvt l=20n nfin=12
* 4 fins slvt: strong inversion at a 0.45 V common mode even at ss
Ninp intp inp tail vss nmos_slvt l=20n nfin=4
Ninn intn inn tail vss nmos_slvt l=20n nfin=4

* Regenerative latch
* 3 fins slvt: 4 fins gain under 0.5 ps at ss and add load
Nlatp outn outp intp vss nmos_slvt l=20n nfin=3
Nlatn outp outn intn vss nmos_slvt l=20n nfin=3
* 3 fins: matched to the NMOS pair
Nplp outn outp vdd vdd pmos_slvt l=20n nfin=3
Npln outp outn vdd vdd pmos_slvt l=20n nfin=3

* Reset
* 5 fins slvt: carries the trim current while clk is low. The small droop it leaves on
* intp or intn is part of the trim gain, and a weaker device makes the gain rise steeply
* with code.
Nrip intp clk vdd vdd pmos_slvt l=20n nfin=5
Nrin intn clk vdd vdd pmos_slvt l=20n nfin=5
* 1 fin: ample for the reset phase, and 2 fins slow the regeneration at ss
Nrop outp clk vdd vdd pmos_lvt l=20n nfin=1
Nron outn clk vdd vdd pmos_lvt l=20n nfin=1

* SR latch
* The latch outputs drive only inverters and PMOS gates that sit in the same state at the
* end of every reset, so the held q and qb put no memory back onto outp and outn.
* 2/1 fins: light load on outp and outn
Nsetp set_q outn vdd vdd pmos_slvt l=20n nfin=2
Nsetn set_q outn vss vss nmos_slvt l=20n nfin=1
Nrstp reset_q outp vdd vdd pmos_slvt l=20n nfin=2
Nrstn reset_q outp vss vss nmos_slvt l=20n nfin=1
* 5 fins: 2 fF of next stage against the keeper, 7 fins gain nothing at ss
Nqup q outn vdd vdd pmos_slvt l=20n nfin=5
Nqdn q reset_q vss vss nmos_slvt l=20n nfin=5
Nqbup qb outp vdd vdd pmos_slvt l=20n nfin=5
Nqbdn qb set_q vss vss nmos_slvt l=20n nfin=5
* 1 fin rvt keeper: holds q and qb through reset, weak enough to lose to the drivers
Nkeepqp q qb vdd vdd pmos_rvt l=20n nfin=1
Nkeepqn q qb vss vss nmos_rvt l=20n nfin=1
Nkeepbp qb q vdd vdd pmos_rvt l=20n nfin=1
Nkeepbn qb q vss vss nmos_rvt l=20n nfin=1

* Trim bias
* vbn sees one static gate. The trim sources get their own diodes and decoupling, so the
* integrating nodes do not kick the shared reference.
* 1 fin: 5 uA from the shared reference
Nbiasref pbias vbn vss vss nmos_lvt l=20n nfin=1
* 14 fins: 0.36 uA per mirror fin
Nbiasdiode pbias pbias vdd vdd pmos_lvt l=20n nfin=14
* 1 fin: 0.36 uA into the low diode, half a unit per fin of the rvt sources below
Nbiaslo bias_lo pbias vdd vdd pmos_lvt l=20n nfin=1
Ndiodelo bias_lo bias_lo vss vss nmos_rvt l=20n nfin=1
* 8 fins: 2.9 uA into the high diode
Nbiashi bias_hi pbias vdd vdd pmos_lvt l=20n nfin=8
* rvt diode into slvt sources: the mirror gain falls with temperature and Vt, which
* offsets the input pair's corner spread, so the LSB holds within 13 %
Ndiodehi bias_hi bias_hi vss vss nmos_rvt l=20n nfin=4
Cbiaslo bias_lo vss {10f*cap_scale}
Cbiashi bias_hi vss {10f*cap_scale}

* Code inverters
Ninvp0 t0b t0 vdd vdd pmos_lvt l=20n nfin=1
Ninvn0 t0b t0 vss vss nmos_lvt l=20n nfin=1
Ninvp1 t1b t1 vdd vdd pmos_lvt l=20n nfin=1
Ninvn1 t1b t1 vss vss nmos_lvt l=20n nfin=1
Ninvp2 t2b t2 vdd vdd pmos_lvt l=20n nfin=1
Ninvn2 t2b t2 vss vss nmos_lvt l=20n nfin=1
Ninvp3 t3b t3 vdd vdd pmos_lvt l=20n nfin=1
Ninvn3 t3b t3 vss vss nmos_lvt l=20n nfin=1
Ninvp4 t4b t4 vdd vdd pmos_lvt l=20n nfin=1
Ninvn4 t4b t4 vss vss nmos_lvt l=20n nfin=1
Ninvp5 t5b t5 vdd vdd pmos_lvt l=20n nfin=1
Ninvn5 t5b t5 vss vss nmos_lvt l=20n nfin=1
Ninvp6 t6b t6 vdd vdd pmos_lvt l=20n nfin=1
Ninvn6 t6b t6 vss vss nmos_lvt l=20n nfin=1
Ninvp7 t7b t7 vdd vdd pmos_lvt l=20n nfin=1
Ninvn7 t7b t7 vss vss nmos_lvt l=20n nfin=1

* Sign select
* The code is applied as sign and magnitude: a positive code sinks from intp, a negative
* code sinks the one's complement of t6..t0 from intn, and a half unit always sits on the
* active side. Code -1 and code 0 then differ by one unit, with no major carry at zero.
* 8 fins slvt: as wide as the bit 6 switch it carries
Nsignp trimp t7b vss vss nmos_slvt l=20n nfin=8
Nsignn trimn t7 vss vss nmos_slvt l=20n nfin=8
* The unselected side and every off bit would leave a node with no DC path, and the
* operating point then fails to converge. 10 Mohm ties each one down and draws only tens
* of nA.
Rleakp trimp vss {10Meg*res_scale}
Rleakn trimn vss {10Meg*res_scale}

* Trim sources into intp
* Source fins follow the bit weight (half, 1, 2, 4 units on bias_lo, then 8 to 64 on bias_hi)
Nhalfp intp bias_lo trimp vss nmos_rvt l=20n nfin=1
Nsrcp0 intp bias_lo srcp0 vss nmos_rvt l=20n nfin=2
Nsrcp1 intp bias_lo srcp1 vss nmos_rvt l=20n nfin=4
Nsrcp2 intp bias_lo srcp2 vss nmos_rvt l=20n nfin=8
Nsrcp3 intp bias_hi srcp3 vss nmos_slvt l=20n nfin=1
Nsrcp4 intp bias_hi srcp4 vss nmos_slvt l=20n nfin=2
Nsrcp5 intp bias_hi srcp5 vss nmos_slvt l=20n nfin=4
Nsrcp6 intp bias_hi srcp6 vss nmos_slvt l=20n nfin=8
* Switch fins follow the bit current
Nswp0 srcp0 t0 trimp vss nmos_slvt l=20n nfin=1
Nswp1 srcp1 t1 trimp vss nmos_slvt l=20n nfin=1
Nswp2 srcp2 t2 trimp vss nmos_slvt l=20n nfin=1
Nswp3 srcp3 t3 trimp vss nmos_slvt l=20n nfin=1
Nswp4 srcp4 t4 trimp vss nmos_slvt l=20n nfin=2
Nswp5 srcp5 t5 trimp vss nmos_slvt l=20n nfin=4
Nswp6 srcp6 t6 trimp vss nmos_slvt l=20n nfin=8
Rleaksrcp0 srcp0 vss {10Meg*res_scale}
Rleaksrcp1 srcp1 vss {10Meg*res_scale}
Rleaksrcp2 srcp2 vss {10Meg*res_scale}
Rleaksrcp3 srcp3 vss {10Meg*res_scale}
Rleaksrcp4 srcp4 vss {10Meg*res_scale}
Rleaksrcp5 srcp5 vss {10Meg*res_scale}
Rleaksrcp6 srcp6 vss {10Meg*res_scale}

* Trim sources into intn
Nhalfn intn bias_lo trimn vss nmos_rvt l=20n nfin=1
Nsrcn0 intn bias_lo srcn0 vss nmos_rvt l=20n nfin=2
Nsrcn1 intn bias_lo srcn1 vss nmos_rvt l=20n nfin=4
Nsrcn2 intn bias_lo srcn2 vss nmos_rvt l=20n nfin=8
Nsrcn3 intn bias_hi srcn3 vss nmos_slvt l=20n nfin=1
Nsrcn4 intn bias_hi srcn4 vss nmos_slvt l=20n nfin=2
Nsrcn5 intn bias_hi srcn5 vss nmos_slvt l=20n nfin=4
Nsrcn6 intn bias_hi srcn6 vss nmos_slvt l=20n nfin=8
Nswn0 srcn0 t0b trimn vss nmos_slvt l=20n nfin=1
Nswn1 srcn1 t1b trimn vss nmos_slvt l=20n nfin=1
Nswn2 srcn2 t2b trimn vss nmos_slvt l=20n nfin=1
Nswn3 srcn3 t3b trimn vss nmos_slvt l=20n nfin=1
Nswn4 srcn4 t4b trimn vss nmos_slvt l=20n nfin=2
Nswn5 srcn5 t5b trimn vss nmos_slvt l=20n nfin=4
Nswn6 srcn6 t6b trimn vss nmos_slvt l=20n nfin=8
Rleaksrcn0 srcn0 vss {10Meg*res_scale}
Rleaksrcn1 srcn1 vss {10Meg*res_scale}
Rleaksrcn2 srcn2 vss {10Meg*res_scale}
Rleaksrcn3 srcn3 vss {10Meg*res_scale}
Rleaksrcn4 srcn4 vss {10Meg*res_scale}
Rleaksrcn5 srcn5 vss {10Meg*res_scale}
Rleaksrcn6 srcn6 vss {10Meg*res_scale}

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
Cw_bias_lo bias_lo vss {0.15f*cap_scale*wire_scale}
Cw_bias_hi bias_hi vss {0.15f*cap_scale*wire_scale}
Cw_t0b t0b vss {0.15f*cap_scale*wire_scale}
Cw_t1b t1b vss {0.15f*cap_scale*wire_scale}
Cw_t2b t2b vss {0.15f*cap_scale*wire_scale}
Cw_t3b t3b vss {0.15f*cap_scale*wire_scale}
Cw_t4b t4b vss {0.15f*cap_scale*wire_scale}
Cw_t5b t5b vss {0.15f*cap_scale*wire_scale}
Cw_t6b t6b vss {0.15f*cap_scale*wire_scale}
Cw_t7b t7b vss {0.15f*cap_scale*wire_scale}
Cw_trimp trimp vss {0.15f*cap_scale*wire_scale}
Cw_trimn trimn vss {0.15f*cap_scale*wire_scale}
Cw_srcp0 srcp0 vss {0.15f*cap_scale*wire_scale}
Cw_srcp1 srcp1 vss {0.15f*cap_scale*wire_scale}
Cw_srcp2 srcp2 vss {0.15f*cap_scale*wire_scale}
Cw_srcp3 srcp3 vss {0.15f*cap_scale*wire_scale}
Cw_srcp4 srcp4 vss {0.15f*cap_scale*wire_scale}
Cw_srcp5 srcp5 vss {0.15f*cap_scale*wire_scale}
Cw_srcp6 srcp6 vss {0.15f*cap_scale*wire_scale}
Cw_srcn0 srcn0 vss {0.15f*cap_scale*wire_scale}
Cw_srcn1 srcn1 vss {0.15f*cap_scale*wire_scale}
Cw_srcn2 srcn2 vss {0.15f*cap_scale*wire_scale}
Cw_srcn3 srcn3 vss {0.15f*cap_scale*wire_scale}
Cw_srcn4 srcn4 vss {0.15f*cap_scale*wire_scale}
Cw_srcn5 srcn5 vss {0.15f*cap_scale*wire_scale}
Cw_srcn6 srcn6 vss {0.15f*cap_scale*wire_scale}

.ends strongarm
