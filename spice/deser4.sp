* 1:4 deserialiser for one slicer output
*
*   instance  din   sample_clk  shift_clk  cap_clk  q3 (newest) is the decision at
*   d0        d0    clk270      clk180     clk_1g   clk0 edge 500 ps before clk_1g rises
*   e90       e90   clk270      clk180     clk_1g   clk90 edge 437.5 ps before
*   d180      d180  clk0        clk180     clk_1g   clk180 edge 375 ps before
*   e270      e270  clk180      clk180     clk_1g   clk270 edge 562.5 ps before
*
* q2, q1 and q0 are the decisions 250, 500 and 750 ps before q3, so the 16 outputs are 16
* consecutive samples from e270 q0 (oldest) to d180 q3. Outputs settle within 175 ps of
* clk_1g rising and hold for the rest of the cycle.
* Every 1 GHz edge comes 10 to 60 ps after clk0, so the shift register must run on clk180,
* and din gets its own sampling clock to stay in the middle of the slicer output. e90 and
* d180 are sampled 125 ps after their slicer's clock, d0 and e270 187.5 ps after it. e270
* samples and shifts on the same edge: the sample flop's new bit arrives a clock-to-Q after
* the shift flops have closed, so the shift register takes it one edge later.
* d180 has the shortest hop from the sampling flop to stage 1, 125 ps from clk0 to clk180, and
* at ss with doubled wire loads the local clock buffers alone take 90 ps of it. The hop is
* therefore a plain wire. A rising bit is launched by sample_bar and stopped by shift_bar, a
* falling one is launched by sample_buf and stopped by shift_buf, so the buffer delays cancel.

.subckt deser4 din sample_clk shift_clk cap_clk q0 q1 q2 q3 vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Local clock buffers
Nsample_bar_p sample_bar sample_clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: at 1 fin the 2-fF wire doubled slowed the edges enough at ss for the flops to race through
Nsample_bar_n sample_bar sample_clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Nsample_buf_p sample_buf sample_bar vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flop loads
Nsample_buf_n sample_buf sample_bar vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flop loads
Nshift_bar_p shift_bar shift_clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as the sampling clock
Nshift_bar_n shift_bar shift_clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as the sampling clock
Nshift_buf_p shift_buf shift_bar vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flops
Nshift_buf_n shift_buf shift_bar vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flops
Ncapture_bar_p capture_bar cap_clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as the sampling clock
Ncapture_bar_n capture_bar cap_clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as the sampling clock
Ncapture_buf_p capture_buf capture_bar vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flops
Ncapture_buf_n capture_buf capture_bar vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 2 fF wire and four flops

* Sampling clock dummies
* Three flops' worth of clock gates make the sampling clock as slow as the shift clock, so where an
* instance samples and shifts on the same edge (e270) the sampled bit still changes after the shift
* flops have closed.
Nsample_dummy_bp vdd sample_buf vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: one device of each of three flops
Nsample_dummy_bn vss sample_buf vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: the other device of each
Nsample_dummy_rp vdd sample_bar vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: as above on the inverted clock
Nsample_dummy_rn vss sample_bar vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: as above on the inverted clock
Cw_sample_bar sample_bar vss {2f*cap_scale*wire_scale}
Cw_sample_buf sample_buf vss {2f*cap_scale*wire_scale}
Cw_shift_bar shift_bar vss {2f*cap_scale*wire_scale}
Cw_shift_buf shift_buf vss {2f*cap_scale*wire_scale}
Cw_capture_bar capture_bar vss {2f*cap_scale*wire_scale}
Cw_capture_buf capture_buf vss {2f*cap_scale*wire_scale}

* Input inverter
* The data are inverted here rather than between the sampling flop and stage 1, to keep that
* hop free of gates.
Ndin_p din_bar din vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one fin loads the slicer latch least
Ndin_n din_bar din vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one fin loads the slicer latch least
Cw_din_bar din_bar vss {0.15f*cap_scale*wire_scale}

* Sampling flop
Nsample_m1 sample_mp din_bar vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_m2 sample_master sample_buf sample_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_m3 sample_master sample_bar sample_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_m4 sample_mn din_bar vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_s1 sample_sp sample_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 125 ps or more to the shift edge
Nsample_s2 sampled sample_bar sample_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_s3 sampled sample_buf sample_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nsample_s4 sample_sn sample_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: 125 ps or more to the shift edge
Cw_sample_master sample_master vss {0.15f*cap_scale*wire_scale}
Cw_sample_mp sample_mp vss {0.15f*cap_scale*wire_scale}
Cw_sample_mn sample_mn vss {0.15f*cap_scale*wire_scale}
Cw_sample_sp sample_sp vss {0.15f*cap_scale*wire_scale}
Cw_sample_sn sample_sn vss {0.15f*cap_scale*wire_scale}
Cw_sampled sampled vss {0.15f*cap_scale*wire_scale}

* Shift register, data inverted
Nstage1_m1 stage1_mp sampled vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_m2 stage1_master shift_buf stage1_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_m3 stage1_master shift_bar stage1_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_m4 stage1_mn sampled vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_s1 stage1_sp stage1_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Nstage1_s2 stage1 shift_bar stage1_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_s3 stage1 shift_buf stage1_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage1_s4 stage1_sn stage1_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Cw_stage1_master stage1_master vss {0.15f*cap_scale*wire_scale}
Cw_stage1_mp stage1_mp vss {0.15f*cap_scale*wire_scale}
Cw_stage1_mn stage1_mn vss {0.15f*cap_scale*wire_scale}
Cw_stage1_sp stage1_sp vss {0.15f*cap_scale*wire_scale}
Cw_stage1_sn stage1_sn vss {0.15f*cap_scale*wire_scale}
Cw_stage1 stage1 vss {0.15f*cap_scale*wire_scale}

Nstage2_m1 stage2_mp stage1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_m2 stage2_master shift_buf stage2_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_m3 stage2_master shift_bar stage2_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_m4 stage2_mn stage1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_s1 stage2_sp stage2_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Nstage2_s2 stage2 shift_bar stage2_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_s3 stage2 shift_buf stage2_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage2_s4 stage2_sn stage2_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Cw_stage2_master stage2_master vss {0.15f*cap_scale*wire_scale}
Cw_stage2_mp stage2_mp vss {0.15f*cap_scale*wire_scale}
Cw_stage2_mn stage2_mn vss {0.15f*cap_scale*wire_scale}
Cw_stage2_sp stage2_sp vss {0.15f*cap_scale*wire_scale}
Cw_stage2_sn stage2_sn vss {0.15f*cap_scale*wire_scale}
Cw_stage2 stage2 vss {0.15f*cap_scale*wire_scale}

Nstage3_m1 stage3_mp stage2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_m2 stage3_master shift_buf stage3_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_m3 stage3_master shift_bar stage3_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_m4 stage3_mn stage2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_s1 stage3_sp stage3_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Nstage3_s2 stage3 shift_bar stage3_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_s3 stage3 shift_buf stage3_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage3_s4 stage3_sn stage3_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Cw_stage3_master stage3_master vss {0.15f*cap_scale*wire_scale}
Cw_stage3_mp stage3_mp vss {0.15f*cap_scale*wire_scale}
Cw_stage3_mn stage3_mn vss {0.15f*cap_scale*wire_scale}
Cw_stage3_sp stage3_sp vss {0.15f*cap_scale*wire_scale}
Cw_stage3_sn stage3_sn vss {0.15f*cap_scale*wire_scale}
Cw_stage3 stage3 vss {0.15f*cap_scale*wire_scale}

Nstage4_m1 stage4_mp stage3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_m2 stage4_master shift_buf stage4_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_m3 stage4_master shift_bar stage4_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_m4 stage4_mn stage3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_s1 stage4_sp stage4_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Nstage4_s2 stage4 shift_bar stage4_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_s3 stage4 shift_buf stage4_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nstage4_s4 stage4_sn stage4_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives two flop inputs
Cw_stage4_master stage4_master vss {0.15f*cap_scale*wire_scale}
Cw_stage4_mp stage4_mp vss {0.15f*cap_scale*wire_scale}
Cw_stage4_mn stage4_mn vss {0.15f*cap_scale*wire_scale}
Cw_stage4_sp stage4_sp vss {0.15f*cap_scale*wire_scale}
Cw_stage4_sn stage4_sn vss {0.15f*cap_scale*wire_scale}
Cw_stage4 stage4 vss {0.15f*cap_scale*wire_scale}

* Output register on clk_1g
Nheld0_m1 held0_mp stage4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_m2 held0_master capture_buf held0_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_m3 held0_master capture_bar held0_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_m4 held0_mn stage4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_s1 held0_sp held0_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Nheld0_s2 held0 capture_bar held0_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_s3 held0 capture_buf held0_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld0_s4 held0_sn held0_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Cw_held0_master held0_master vss {0.15f*cap_scale*wire_scale}
Cw_held0_mp held0_mp vss {0.15f*cap_scale*wire_scale}
Cw_held0_mn held0_mn vss {0.15f*cap_scale*wire_scale}
Cw_held0_sp held0_sp vss {0.15f*cap_scale*wire_scale}
Cw_held0_sn held0_sn vss {0.15f*cap_scale*wire_scale}
Cw_held0 held0 vss {0.15f*cap_scale*wire_scale}

Nheld1_m1 held1_mp stage3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_m2 held1_master capture_buf held1_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_m3 held1_master capture_bar held1_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_m4 held1_mn stage3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_s1 held1_sp held1_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Nheld1_s2 held1 capture_bar held1_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_s3 held1 capture_buf held1_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld1_s4 held1_sn held1_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Cw_held1_master held1_master vss {0.15f*cap_scale*wire_scale}
Cw_held1_mp held1_mp vss {0.15f*cap_scale*wire_scale}
Cw_held1_mn held1_mn vss {0.15f*cap_scale*wire_scale}
Cw_held1_sp held1_sp vss {0.15f*cap_scale*wire_scale}
Cw_held1_sn held1_sn vss {0.15f*cap_scale*wire_scale}
Cw_held1 held1 vss {0.15f*cap_scale*wire_scale}

Nheld2_m1 held2_mp stage2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_m2 held2_master capture_buf held2_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_m3 held2_master capture_bar held2_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_m4 held2_mn stage2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_s1 held2_sp held2_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Nheld2_s2 held2 capture_bar held2_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_s3 held2 capture_buf held2_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld2_s4 held2_sn held2_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Cw_held2_master held2_master vss {0.15f*cap_scale*wire_scale}
Cw_held2_mp held2_mp vss {0.15f*cap_scale*wire_scale}
Cw_held2_mn held2_mn vss {0.15f*cap_scale*wire_scale}
Cw_held2_sp held2_sp vss {0.15f*cap_scale*wire_scale}
Cw_held2_sn held2_sn vss {0.15f*cap_scale*wire_scale}
Cw_held2 held2 vss {0.15f*cap_scale*wire_scale}

Nheld3_m1 held3_mp stage1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_m2 held3_master capture_buf held3_mp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_m3 held3_master capture_bar held3_mn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_m4 held3_mn stage1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_s1 held3_sp held3_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Nheld3_s2 held3 capture_bar held3_sp vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_s3 held3 capture_buf held3_sn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: minimum
Nheld3_s4 held3_sn held3_master vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: drives the output inverter
Cw_held3_master held3_master vss {0.15f*cap_scale*wire_scale}
Cw_held3_mp held3_mp vss {0.15f*cap_scale*wire_scale}
Cw_held3_mn held3_mn vss {0.15f*cap_scale*wire_scale}
Cw_held3_sp held3_sp vss {0.15f*cap_scale*wire_scale}
Cw_held3_sn held3_sn vss {0.15f*cap_scale*wire_scale}
Cw_held3 held3 vss {0.15f*cap_scale*wire_scale}

* Output drivers
Nout0_p q0 held0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout0_n q0 held0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout1_p q1 held1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout1_n q1 held1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout2_p q2 held2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout2_n q2 held2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout3_p q3 held3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Nout3_n q3 held3 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: a few fF of route to the logic
Cw_q0 q0 vss {0.15f*cap_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cw_q3 q3 vss {0.15f*cap_scale*wire_scale}

.ends deser4
