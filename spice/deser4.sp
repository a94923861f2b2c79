* 1:4 deserialiser for one slicer output

.subckt deser4 din sample_clk shift_clk cap_clk q0 q1 q2 q3 vdd vss

* Local clock buffers
Nsample_bar_p sample_bar sample_clk vdd vdd pmos_lvt l=20n nfin=1 * 1 fin: light pin load on the clock phase
Nsample_bar_n sample_bar sample_clk vss vss nmos_lvt l=20n nfin=1 * 1 fin: light pin load on the clock phase
Nsample_buf_p sample_buf sample_bar vdd vdd pmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus one flop
Nsample_buf_n sample_buf sample_bar vss vss nmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus one flop
Nshift_bar_p shift_bar shift_clk vdd vdd pmos_lvt l=20n nfin=1 * 1 fin: light pin load on the clock phase
Nshift_bar_n shift_bar shift_clk vss vss nmos_lvt l=20n nfin=1 * 1 fin: light pin load on the clock phase
Nshift_buf_p shift_buf shift_bar vdd vdd pmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus four flops
Nshift_buf_n shift_buf shift_bar vss vss nmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus four flops
Ncapture_bar_p capture_bar cap_clk vdd vdd pmos_lvt l=20n nfin=1 * 1 fin: light pin load
Ncapture_bar_n capture_bar cap_clk vss vss nmos_lvt l=20n nfin=1 * 1 fin: light pin load
Ncapture_buf_p capture_buf capture_bar vdd vdd pmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus four flops
Ncapture_buf_n capture_buf capture_bar vss vss nmos_lvt l=20n nfin=2 * 2 fins: 2 fF wire plus four flops

* Sampling flop
Nsample_m1 sample_mp din vdd vdd pmos_lvt l=20n nfin=1 * 1 fin: 125 ps to the shift edge
Nsample_m2 sample_master sample_buf sample_mp vdd pmos_lvt l=20n nfin=1
Nsample_m3 sample_master sample_bar sample_mn vss nmos_lvt l=20n nfin=1
Nsample_m4 sample_mn din vss vss nmos_lvt l=20n nfin=1
Nsample_s1 sample_sp sample_master vdd vdd pmos_lvt l=20n nfin=1
Nsample_s2 sampled sample_bar sample_sp vdd pmos_lvt l=20n nfin=1
Nsample_s3 sampled sample_buf sample_sn vss nmos_lvt l=20n nfin=1
Nsample_s4 sample_sn sample_master vss vss nmos_lvt l=20n nfin=1
Nsampled_p sampled_bar sampled vdd vdd pmos_lvt l=20n nfin=1 * 1 fin: drives one flop input
Nsampled_n sampled_bar sampled vss vss nmos_lvt l=20n nfin=1

* Shift register on the shift clock, inverted data
.subckt deser4_flop d q clk clkb vdd vss
Nm1 mp d vdd vdd pmos_lvt l=20n nfin=1
Nm2 master clk mp vdd pmos_lvt l=20n nfin=1
Nm3 master clkb mn vss nmos_lvt l=20n nfin=1
Nm4 mn d vss vss nmos_lvt l=20n nfin=1
Ns1 sp master vdd vdd pmos_lvt l=20n nfin=1
Ns2 q clkb sp vdd pmos_lvt l=20n nfin=1
Ns3 q clk sn vss nmos_lvt l=20n nfin=1
Ns4 sn master vss vss nmos_lvt l=20n nfin=1
Cw_master master vss {0.15f*cap_scale*wire_scale}
Cw_mp mp vss {0.15f*cap_scale*wire_scale}
Cw_mn mn vss {0.15f*cap_scale*wire_scale}
Cw_sp sp vss {0.15f*cap_scale*wire_scale}
Cw_sn sn vss {0.15f*cap_scale*wire_scale}
.ends deser4_flop

.ends deser4
