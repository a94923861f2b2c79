* Divide-by-two and divide-by-four from clk0, both retimed to the 4 GHz clock

.subckt divider clk clk2g clk2gb clk1g clk1gb wake vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Wake is the active-low clear. It forces every latch through NAND gates rather than
* overpowering it, so clk2g and clk1g start low, clk2gb and clk1gb high, and sleep has a
* single DC solution. The first clk edge after wake raises clk2g and clk1g together.

* inverted 4 GHz clock
Nckp ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: both flops and 2 fF wire
Nckn ckb clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: both flops and 2 fF wire

* divide-by-two flop, clocked by clk
* The slave takes both master rails through its own transfer gates, and every output is two
* inverters from its slave node, so clk2g and clk2gb switch within about a picosecond of each
* other. The master closes on the same edge that moves clk2gb, its own input, so the hold
* margin is the output delay (22 ps at ff).
Nhalf_inn half_in ckb clk2gb vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nhalf_inp half_in clk clk2gb vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nhalf_nap half_x half_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nhalf_nwp half_x wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nhalf_nan half_x half_in half_mx vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nhalf_nwn half_mx wake vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nhalf_mp half_m half_x vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nhalf_mn half_m half_x vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nhalf_mbp half_mb half_m vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nhalf_mbn half_mb half_m vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nhalf_fbn half_in clk half_m vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nhalf_fbp half_in ckb half_m vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nhalf_sn half_q clk half_m vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: sets the output delay, clk side
Nhalf_sp half_q ckb half_m vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: sets the output delay, clk side
Nhalf_sbn half_qb clk half_mb vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nhalf_sbp half_qb ckb half_mb vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nhalf_kp half_q half_qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nhalf_kn half_q half_qb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nhalf_kbp half_qb half_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nhalf_kwp half_qb wake vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nhalf_kbn half_qb half_q half_kx vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nhalf_kwn half_kx wake vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only

* 2 GHz outputs
* The slave nmos sees clk directly while its pmos waits for ckb, so the rising slave node lags
* the falling one. The pre-drivers are ratioed toward their nmos to take that lag back out.
Npre2p drive2 half_q vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: half the nmos, see above
Npre2n drive2 half_q vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: about fanout four into the driver
Npre2bp drive2b half_qb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: half the nmos, see above
Npre2bn drive2b half_qb vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: about fanout four into the driver
No2p clk2g drive2 vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss
No2n clk2g drive2 vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss
No2bp clk2gb drive2b vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: as clk2g
No2bn clk2gb drive2b vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: as clk2g

* divide-by-four next state
* clk1g holds while clk2g is high and toggles on the edge where clk2g rises.
Nnext_hn quarter_d clk2g clk1g vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: settles before clk falls
Nnext_hp quarter_d clk2gb clk1g vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: settles before clk falls
Nnext_tn quarter_d clk2gb clk1gb vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: settles before clk falls
Nnext_tp quarter_d clk2g clk1gb vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: settles before clk falls

* divide-by-four flop, clocked by clk, same as the divide-by-two flop
Nquarter_inn quarter_in ckb quarter_d vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nquarter_inp quarter_in clk quarter_d vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nquarter_nap quarter_x quarter_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 125 ps to settle
Nquarter_nwp quarter_x wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nquarter_nan quarter_x quarter_in quarter_mx vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nquarter_nwn quarter_mx wake vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nquarter_mp quarter_m quarter_x vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nquarter_mn quarter_m quarter_x vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nquarter_mbp quarter_mb quarter_m vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nquarter_mbn quarter_mb quarter_m vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nquarter_fbn quarter_in clk quarter_m vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nquarter_fbp quarter_in ckb quarter_m vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nquarter_sn quarter_q clk quarter_m vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: sets the output delay, clk side
Nquarter_sp quarter_q ckb quarter_m vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: sets the output delay, clk side
Nquarter_sbn quarter_qb clk quarter_mb vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nquarter_sbp quarter_qb ckb quarter_mb vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nquarter_kp quarter_q quarter_qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nquarter_kn quarter_q quarter_qb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nquarter_kbp quarter_qb quarter_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nquarter_kwp quarter_qb wake vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nquarter_kbn quarter_qb quarter_q quarter_kx vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nquarter_kwn quarter_kx wake vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only

* 1 GHz outputs
Npre1p drive1 quarter_q vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: half the nmos, see above
Npre1n drive1 quarter_q vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: about fanout four into the driver
Npre1bp drive1b quarter_qb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: half the nmos, see above
Npre1bn drive1b quarter_qb vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: about fanout four into the driver
No1p clk1g drive1 vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss
No1n clk1g drive1 vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss
No1bp clk1gb drive1b vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss
No1bn clk1gb drive1b vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}   $ 12 fins: 12 fF within a flop delay at ss

* wire loads
Cw_ckb ckb vss {2f*cap_scale*wire_scale}
Cw_half_in half_in vss {0.15f*cap_scale*wire_scale}
Cw_half_x half_x vss {0.15f*cap_scale*wire_scale}
Cw_half_mb half_mb vss {0.15f*cap_scale*wire_scale}
Cw_half_mx half_mx vss {0.15f*cap_scale*wire_scale}
Cw_half_m half_m vss {0.15f*cap_scale*wire_scale}
Cw_half_q half_q vss {0.15f*cap_scale*wire_scale}
Cw_half_qb half_qb vss {0.15f*cap_scale*wire_scale}
Cw_half_kx half_kx vss {0.15f*cap_scale*wire_scale}
Cw_drive2 drive2 vss {0.15f*cap_scale*wire_scale}
Cw_drive2b drive2b vss {0.15f*cap_scale*wire_scale}
Cw_clk2g clk2g vss {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb vss {2f*cap_scale*wire_scale}
Cw_quarter_d quarter_d vss {0.15f*cap_scale*wire_scale}
Cw_quarter_in quarter_in vss {0.15f*cap_scale*wire_scale}
Cw_quarter_x quarter_x vss {0.15f*cap_scale*wire_scale}
Cw_quarter_mb quarter_mb vss {0.15f*cap_scale*wire_scale}
Cw_quarter_mx quarter_mx vss {0.15f*cap_scale*wire_scale}
Cw_quarter_m quarter_m vss {0.15f*cap_scale*wire_scale}
Cw_quarter_q quarter_q vss {0.15f*cap_scale*wire_scale}
Cw_quarter_qb quarter_qb vss {0.15f*cap_scale*wire_scale}
Cw_quarter_kx quarter_kx vss {0.15f*cap_scale*wire_scale}
Cw_drive1 drive1 vss {0.15f*cap_scale*wire_scale}
Cw_drive1b drive1b vss {0.15f*cap_scale*wire_scale}
Cw_clk1g clk1g vss {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb vss {2f*cap_scale*wire_scale}

.ends divider
