* Current-steering charge pump, two halves, replica-biased UP sources
.subckt charge_pump up0 dn0 up1 dn1 g0 g1 g2 g3 track preset vbn ctrl vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Preset gating
* Preset steers every current into the dumps instead of stopping the sources,
* so the bias is settled when the first preamble edge arrives.
Npreset_p preset_b preset vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static, four gate loads
Npreset_n preset_b preset vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Cw_preset_b preset_b vss {0.15f*cap_scale*wire_scale}

* Gain reference
Nref_in ref_p vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 5 uA from the shared bias
Nref_p ref_p ref_p vdd vdd pmos_lvt l=20n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_edge+end_edge} pdej={11*fin_edge+end_edge} $ 11 fins, not 10: the units sit at a larger Vsd and run about 10 % high
Nunit_base vref ref_p vdd vdd pmos_lvt l=20n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_edge+end_edge} pdej={14*fin_edge+end_edge} $ 14 fins: 30 uA of Icp at code 0
Nunit0 unit0 ref_p vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ code LSB, 2 uA of Icp
Nunit1 unit1 ref_p vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ binary weight
Nunit2 unit2 ref_p vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ binary weight
Nunit3 unit3 ref_p vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ binary weight
Nsel0 unit0 g0 vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: series drop well under the 0.3 V headroom
Nsel1 unit1 g1 vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nsel2 unit2 g2 vref vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ scaled with its unit
Nsel3 unit3 g3 vref vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ scaled with its unit
Ndiode vref vref vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: sinks of 8 fins carry twice the reference
Ntrack_diode track_d vref vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ 5 fins, not 4: the lower vref raises the reference about 7 %
Ntrack_sel vref track track_d vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: a few mV of drop
Cdecap_vref vref vss {20f*cap_scale} $ small, so the sinks settle within 2 ns of vbn
Cw_ref_p ref_p vss {0.15f*cap_scale*wire_scale}
Cw_vref vref vss {0.15f*cap_scale*wire_scale}
Cw_unit0 unit0 vss {0.15f*cap_scale*wire_scale}
Cw_unit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cw_unit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cw_unit3 unit3 vss {0.15f*cap_scale*wire_scale}
Cw_track_d track_d vss {0.15f*cap_scale*wire_scale}

* Replica branch
* The replica is half of one pump half with both switches on. Each pump pulse
* moves ctrl by Icp*R at once, so during an UP pulse the drains sit Icp*R above
* C1 and during a DN pulse Icp*R below it. Rrep_high and Rrep_low carry the
* replica current (Icp/4) and drop 4*R*Icp/4 = Icp*R each, so the replica's UP
* switch sits where the UP drains sit in a pulse and its DN switch where the DN
* drains sit. The amplifier holds rep at the mean of ctrl, so an UP pulse and a
* DN pulse carry the same current at either end of the control window. The
* drop follows the code, track and res_scale exactly as the jump does.
Nrep_src rep_p vbp vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ half of the UP source, at half the current
Nrep_psw rep_high vss rep_p vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ half of the UP switch, held on
Nrep_nsw rep_low vdd rep_n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ half of the DN switch, held on
Nrep_sink rep_n vref vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ half of the DN sink
Rrep_high rep_high rep {4.8k*res_scale} $ 4 x 1.2 kohm: Icp*R at a quarter of Icp, the UP jump
Rrep_low rep rep_low {4.8k*res_scale} $ as above, the DN jump
Cw_rep_p rep_p vss {0.15f*cap_scale*wire_scale}
Cw_rep rep vss {0.15f*cap_scale*wire_scale}
Cw_rep_high rep_high vss {0.15f*cap_scale*wire_scale}
Cw_rep_low rep_low vss {0.15f*cap_scale*wire_scale}
Cw_rep_n rep_n vss {0.15f*cap_scale*wire_scale}

* Replica amplifier
Namp_tail amp_s vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 5 uA, more raises the offset at ctrl 0.55 V, ss
Namp_rep amp_d rep amp_s vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ slvt: leaves the tail headroom at ctrl 0.2 V
Namp_ctrl vbp ctrl_mean amp_s vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: keeps the load on ctrl small
Namp_load amp_d amp_d vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ slvt: low Vsg keeps the pair out of triode at ctrl 0.55 V
Namp_out vbp amp_d vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
* The amplifier sees ctrl through a 5-ns filter. Fed from ctrl itself it chased
* every pulse, and the slow replica output left vbp 11 mV low for about 1 ns
* after each UP edge, which added 10 to 17 % to the UP charge.
Rmean ctrl ctrl_mean {500k*res_scale} $ with Cmean 5 ns: several vote runs long, a quarter of R*C1; 10 fF keeps ctrl light
Cmean ctrl_mean vss {10f*cap_scale} $ as above
Ccomp vbp rep {25f*cap_scale} $ Miller: no overshoot at any corner, UP settles within 4 ns of vbn at ss
Cw_amp_s amp_s vss {0.15f*cap_scale*wire_scale}
Cw_amp_d amp_d vss {0.15f*cap_scale*wire_scale}
Cw_vbp vbp vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_mean ctrl_mean vss {0.15f*cap_scale*wire_scale}

* Half 0 drive
Nup0_nand_pa up0_b up0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: drives a 6-fin switch and an inverter
Nup0_nand_pb up0_b preset_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_nand_na up0_b up0 up0_x vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_nand_nb up0_x preset_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup0_inv_p up0_d up0_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the dump switch only
Nup0_inv_n up0_d up0_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Ndn0_nand_pa dn0_b dn0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same as the UP gate
Ndn0_nand_pb dn0_b preset_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nand_na dn0_b dn0 dn0_x vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_nand_nb dn0_x preset_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn0_inv_p dn0_d dn0_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: drives the ctrl switch
Ndn0_inv_n dn0_d dn0_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_up0_b up0_b vss {0.15f*cap_scale*wire_scale}
Cw_up0_x up0_x vss {0.15f*cap_scale*wire_scale}
Cw_up0_d up0_d vss {0.15f*cap_scale*wire_scale}
Cw_dn0_b dn0_b vss {0.15f*cap_scale*wire_scale}
Cw_dn0_x dn0_x vss {0.15f*cap_scale*wire_scale}
Cw_dn0_d dn0_d vss {0.15f*cap_scale*wire_scale}

* Half 0 core
Nsrc0 src0 vbp vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins slvt: 30 uA with vbp above the amplifier floor at ctrl 0.55 V, ss
Nup0_sw ctrl up0_b src0 vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the replica carries the drop, so only headroom counts, and less charge swings on src0 at each edge
Nup0_dump dump_up0 up0_d src0 vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ mirrors the ctrl switch
Ndump_up0 dump_up0 dump_up0 vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ rvt, 4 fins: src0 dumps at 0.38 to 0.48 V, nearer the UP drains at the top of the window, so less charge is lost at an UP edge
Nsink0 sink0 vref vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: twice the reference diode
Ndn0_sw ctrl dn0_d sink0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: least drain capacitance on ctrl
Ndn0_dump dump_dn0 dn0_b sink0 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ mirrors the ctrl switch
Ndump_dn0 dump_dn0 dump_dn0 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ slvt: sink0 dumps about 20 mV higher than with lvt, which balances the DN edges against the UP edges
Cw_src0 src0 vss {0.15f*cap_scale*wire_scale}
Cw_sink0 sink0 vss {0.15f*cap_scale*wire_scale}
Cw_dump_up0 dump_up0 vss {0.15f*cap_scale*wire_scale}
Cw_dump_dn0 dump_dn0 vss {0.15f*cap_scale*wire_scale}

* Half 1 drive
Nup1_nand_pa up1_b up1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same as half 0
Nup1_nand_pb up1_b preset_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_nand_na up1_b up1 up1_x vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_nand_nb up1_x preset_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nup1_inv_p up1_d up1_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nup1_inv_n up1_d up1_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Ndn1_nand_pa dn1_b dn1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nand_pb dn1_b preset_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nand_na dn1_b dn1 dn1_x vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_nand_nb dn1_x preset_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_inv_p dn1_d dn1_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_inv_n dn1_d dn1_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Cw_up1_b up1_b vss {0.15f*cap_scale*wire_scale}
Cw_up1_x up1_x vss {0.15f*cap_scale*wire_scale}
Cw_up1_d up1_d vss {0.15f*cap_scale*wire_scale}
Cw_dn1_b dn1_b vss {0.15f*cap_scale*wire_scale}
Cw_dn1_x dn1_x vss {0.15f*cap_scale*wire_scale}
Cw_dn1_d dn1_d vss {0.15f*cap_scale*wire_scale}

* Half 1 core
Nsrc1 src1 vbp vdd vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ same as half 0
Nup1_sw ctrl up1_b src1 vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nup1_dump dump_up1 up1_d src1 vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ mirrors the ctrl switch
Ndump_up1 dump_up1 dump_up1 vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nsink1 sink1 vref vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Ndn1_sw ctrl dn1_d sink1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndn1_dump dump_dn1 dn1_b sink1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ndump_dn1 dump_dn1 dump_dn1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Cw_src1 src1 vss {0.15f*cap_scale*wire_scale}
Cw_sink1 sink1 vss {0.15f*cap_scale*wire_scale}
Cw_dump_up1 dump_up1 vss {0.15f*cap_scale*wire_scale}
Cw_dump_dn1 dump_dn1 vss {0.15f*cap_scale*wire_scale}

.ends charge_pump
