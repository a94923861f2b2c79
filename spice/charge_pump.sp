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
* Icp counts both halves. Every unit fin gives 1.75 uA of Icp, so the code
* adds 3.5 uA a step on 44 uA. The sinks mirror vref, so Icp follows the bias
* current and Icp*R holds over the resistor spread.
Nref_in ref_p vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 5 uA from the shared bias
Nref_p ref_p ref_p vdd vdd pmos_lvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins: 1.75 uA of Icp a unit fin, with the units at their larger Vsd
Nunit_base vref ref_p vdd vdd pmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge} $ 20 fins with Nunit_trim: 44 uA of Icp at code 0
Nunit_trim unit_trim ref_p vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ off in track, see below
Nunit0 unit0 ref_p vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ code LSB, 3.5 uA of Icp
Nunit1 unit1 ref_p vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ binary weight
Nunit2 unit2 ref_p vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ binary weight
Nunit3 unit3 ref_p vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ binary weight
Nsel_trim unit_trim track_b vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: under 1 uA, a few mV of drop
Nsel0 unit0 g0 vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nsel1 unit1 g1 vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nsel2 unit2 g2 vref vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ scaled with its unit
Nsel3 unit3 g3 vref vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ scaled with its unit
Ndiode vref vref vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: each half's 12 sink fins carry four times the reference
Cdecap_vref vref vss {20f*cap_scale} $ small, so the sinks settle within 2 ns of vbn
Cw_ref_p ref_p vss {0.15f*cap_scale*wire_scale}
Cw_vref vref vss {0.15f*cap_scale*wire_scale}
Cw_unit_trim unit_trim vss {0.15f*cap_scale*wire_scale}
Cw_unit0 unit0 vss {0.15f*cap_scale*wire_scale}
Cw_unit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cw_unit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cw_unit3 unit3 vss {0.15f*cap_scale*wire_scale}

* Track gating
* Track turns off two thirds of every sink, the replica's included, by pulling
* their gates low, so the division is set by fin counts and not by vref. A DN
* drain sits higher in track, where the jump is a third as large, and the
* short sinks then run about 4 % hot. Nunit_trim takes that back at the
* middle codes (3.04 at code 0, 2.94 at code 7, 2.84 at code 15, tt).
Ntrack_inv_p track_b track vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static control
Ntrack_inv_n track_b track vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Ntrack_pass vref track_b vref_acq vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: only gates behind it, no DC current
Ntrack_off vref_acq track vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: holds the gated sinks off
Cw_track_b track_b vss {0.15f*cap_scale*wire_scale}
Cw_vref_acq vref_acq vss {0.15f*cap_scale*wire_scale}

* Replica branch
* The replica is half of one pump half with both switches on. Each pump pulse
* moves ctrl by Icp*R at once, so during an UP pulse the drains sit Icp*R above
* C1 and during a DN pulse Icp*R below it. Rrep_high and Rrep_low carry the
* replica current (Icp/4) and drop 4*R*Icp/4 = Icp*R each, so the replica's UP
* switch sits where the UP drains sit in a pulse and its DN switch where the DN
* drains sit. The amplifier holds rep at the mean of ctrl, so an UP pulse and a
* DN pulse carry the same current at either end of the control window. The
* drop follows the code, track and res_scale exactly as the jump does.
Nrep_src rep_p vbp vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ half of the UP source, at half the current
Nrep_psw rep_high vss rep_p vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ half of the UP switch, held on
Nrep_nsw rep_low vdd rep_n vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ half of the DN switch, held on
Nrep_sink rep_n vref vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ half of the DN sink, split as it is
Nrep_sink_acq rep_n vref_acq vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Rrep_high rep_high rep {4.8k*res_scale} $ 4 x 1.2 kohm: Icp*R at a quarter of Icp, the UP jump
Rrep_low rep rep_low {4.8k*res_scale} $ as above, the DN jump
Cw_rep_p rep_p vss {0.15f*cap_scale*wire_scale}
Cw_rep rep vss {0.15f*cap_scale*wire_scale}
Cw_rep_high rep_high vss {0.15f*cap_scale*wire_scale}
Cw_rep_low rep_low vss {0.15f*cap_scale*wire_scale}
Cw_rep_n rep_n vss {0.15f*cap_scale*wire_scale}

* Replica amplifier
Namp_tail amp_s vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 5 uA, more raises the offset at the top of the window, ss
Namp_rep amp_d rep amp_s vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ slvt: leaves the tail headroom at ctrl 0.2 V
Namp_ctrl vbp ctrl_mean amp_s vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: keeps the load on ctrl small
Namp_load amp_d amp_d vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ slvt: low Vsg keeps the pair out of triode at the top of the window
Namp_out vbp amp_d vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
* The amplifier sees ctrl through a 20-ns filter. Fed from ctrl itself it chased
* every pulse and added 10 to 17 % to the UP charge. Behind 5 ns the filter
* still rose about 5 mV in a 1-ns UP run, and the UP current with it, 2 to 3 %
* at ctrl 0.44 V where the source is near triode.
Rmean ctrl ctrl_mean {2000k*res_scale} $ with Cmean 20 ns, about R*C1; 10 fF keeps ctrl light
Cmean ctrl_mean vss {10f*cap_scale} $ as above
Ccomp vbp rep {25f*cap_scale} $ Miller: no overshoot at any corner, UP settles within 4 ns of vbn at ss
Cw_amp_s amp_s vss {0.15f*cap_scale*wire_scale}
Cw_amp_d amp_d vss {0.15f*cap_scale*wire_scale}
Cw_vbp vbp vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_mean ctrl_mean vss {0.15f*cap_scale*wire_scale}

* UP dump level
* The UP dumps sink into pmos followers whose gates sit one nmos Vgs below a
* filtered ctrl, so src0 and src1 dump near where they sit in a pulse at every
* ctrl, and the two gate-source drops largely cancel over the corners and temperature.
* With a fixed dump level, src0 had to move by half the control window at each
* UP edge, which gave -5 to +5 % at tracking gain across the window.
* With ctrl above the window in preset the replica runs out of headroom, the
* sources run far above Icp and the followers lift src0 to about 0.65 V, which
* leaked up to 185 nA into ctrl through the UP switches at ss. Npreset_dump pulls
* the dumps down in preset instead. Pulling shift_up low did the same but kicked
* ctrl_dump when preset fell, which put the first pulses after it up to 5 % further off.
Rdump ctrl ctrl_dump {500k*res_scale} $ with Cdump and the gates behind it a few ns, slow against a vote run
Cdump ctrl_dump vss {5f*cap_scale} $ as above
Nshift vdd ctrl_dump shift_up vss nmos_slvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_edge+end_edge} pdej={40*fin_edge+end_edge} $ 40 fins at 5 uA: its Vgs about cancels the followers' Vsg, so the UP dumps sit a little above ctrl, more at the higher codes
Nshift_bias shift_up vbn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 5 uA from the shared bias
Cw_ctrl_dump ctrl_dump vss {0.15f*cap_scale*wire_scale}
Cw_shift_up shift_up vss {0.15f*cap_scale*wire_scale}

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
Nsrc0 src0 vbp vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins slvt: 48 uA with vbp above the amplifier floor at ctrl 0.44 V plus the jump, ss
Nup0_sw ctrl up0_b src0 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins: the replica carries the drop, so only headroom counts at code 15, and less charge swings on the source node at each edge
Nup0_dump dump_up0 up0_d src0 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ mirrors the ctrl switch
Nfollow_up0 vss shift_up dump_up0 vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: see the UP dump level
Npreset_dump_up0 dump_up0 preset vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: see the UP dump level
Nsink0 sink0 vref vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the third that track leaves on
Nsink0_acq sink0 vref_acq vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the two thirds that track turns off
Ndn0_sw ctrl dn0_d sink0 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 lost 4 to 9 % of Icp at ctrl 0.375 V, tt
Ndn0_dump dump_dn0 dn0_b sink0 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ mirrors the ctrl switch
Ndump_dn0 diode_dn0 diode_dn0 vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ rvt, 6 fins: with Rdump the sink dumps midway between its pulse levels in track, and lower at the acquisition codes as the drains are
Rdump_dn0 diode_dn0 dump_dn0 {2.4k*res_scale} $ 2*R at Icp/2: the dump level moves by Icp*R as the DN drains do
Cw_src0 src0 vss {0.15f*cap_scale*wire_scale}
Cw_sink0 sink0 vss {0.15f*cap_scale*wire_scale}
Cw_dump_up0 dump_up0 vss {0.15f*cap_scale*wire_scale}
Cw_dump_dn0 dump_dn0 vss {0.15f*cap_scale*wire_scale}
Cw_diode_dn0 diode_dn0 vss {0.15f*cap_scale*wire_scale}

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
Nsrc1 src1 vbp vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ same as half 0
Nup1_sw ctrl up1_b src1 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nup1_dump dump_up1 up1_d src1 vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ mirrors the ctrl switch
Nfollow_up1 vss shift_up dump_up1 vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as above
Npreset_dump_up1 dump_up1 preset vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nsink1 sink1 vref vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nsink1_acq sink1 vref_acq vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Ndn1_sw ctrl dn1_d sink1 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ndn1_dump dump_dn1 dn1_b sink1 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ mirrors the ctrl switch
Ndump_dn1 diode_dn1 diode_dn1 vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Rdump_dn1 diode_dn1 dump_dn1 {2.4k*res_scale} $ 2*R at Icp/2: the dump level moves by Icp*R as the DN drains do
Cw_src1 src1 vss {0.15f*cap_scale*wire_scale}
Cw_sink1 sink1 vss {0.15f*cap_scale*wire_scale}
Cw_dump_up1 dump_up1 vss {0.15f*cap_scale*wire_scale}
Cw_dump_dn1 dump_dn1 vss {0.15f*cap_scale*wire_scale}
Cw_diode_dn1 diode_dn1 vss {0.15f*cap_scale*wire_scale}

.ends charge_pump
