* Divide-by-two and divide-by-four from clk0, both retimed to the 4 GHz clock, and a
* rippled divide-by-sixteen clk_count for the frequency counter

.subckt divider clk clk2g clk2gb clk1g clk1gb clk_count wake vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* Wake is the active-low clear. It forces every latch through NAND gates rather than
* overpowering it, so clk2g and clk1g start low, clk2gb and clk1gb high, and sleep has a
* single DC solution. The first clk edge after wake raises clk2g and clk1g together, and
* clk_count, which also starts low, follows through the two rippled stages.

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

* divide-by-eight toggle flop, clocked by clk1g
* The divide-by-two flop again, fed back from its own buffered qb. These two stages ripple
* rather than retime to clk, which is fine because clk_count is a clock of its own in the logic.
Neighth_inn eighth_in clk1gb ck500b vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 500 ps to settle
Neighth_inp eighth_in clk1g ck500b vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 500 ps to settle
Neighth_nap eighth_x eighth_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 500 ps to settle
Neighth_nwp eighth_x wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Neighth_nan eighth_x eighth_in eighth_mx vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Neighth_nwn eighth_mx wake vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Neighth_mp eighth_m eighth_x vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Neighth_mn eighth_m eighth_x vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Neighth_mbp eighth_mb eighth_m vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Neighth_mbn eighth_mb eighth_m vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Neighth_fbn eighth_in clk1g eighth_m vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Neighth_fbp eighth_in clk1gb eighth_m vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Neighth_sn eighth_q clk1g eighth_m vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as the divide-by-two, ratioed against the keeper
Neighth_sp eighth_q clk1gb eighth_m vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as the divide-by-two, ratioed against the keeper
Neighth_sbn eighth_qb clk1g eighth_mb vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Neighth_sbp eighth_qb clk1gb eighth_mb vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Neighth_kp eighth_q eighth_qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Neighth_kn eighth_q eighth_qb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Neighth_kbp eighth_qb eighth_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Neighth_kwp eighth_qb wake vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Neighth_kbn eighth_qb eighth_q eighth_kx vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Neighth_kwn eighth_kx wake vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only

* 500 MHz clock for the last stage, both rails
Nck500p ck500 eighth_qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: a flop's clock pins and 2 fF wire
Nck500n ck500 eighth_qb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: a flop's clock pins and 2 fF wire
Nck500bp ck500b eighth_q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as ck500, and the feedback
Nck500bn ck500b eighth_q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as ck500, and the feedback

* divide-by-sixteen toggle flop, clocked by ck500
Nsixteenth_inn sixteenth_in ck500b count_drive vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 1 ns to settle
Nsixteenth_inp sixteenth_in ck500 count_drive vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 1 ns to settle
Nsixteenth_nap sixteenth_x sixteenth_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: 1 ns to settle
Nsixteenth_nwp sixteenth_x wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nsixteenth_nan sixteenth_x sixteenth_in sixteenth_mx vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nsixteenth_nwn sixteenth_mx wake vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: stacked with the clear
Nsixteenth_mp sixteenth_m sixteenth_x vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nsixteenth_mn sixteenth_m sixteenth_x vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nsixteenth_mbp sixteenth_mb sixteenth_m vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nsixteenth_mbn sixteenth_mb sixteenth_m vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}   $ 3 fins: drives a slave node through its transfer gate
Nsixteenth_fbn sixteenth_in ck500 sixteenth_m vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nsixteenth_fbp sixteenth_in ck500b sixteenth_m vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: holds the master only
Nsixteenth_sn sixteenth_q ck500 sixteenth_m vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as the divide-by-two, ratioed against the keeper
Nsixteenth_sp sixteenth_q ck500b sixteenth_m vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: as the divide-by-two, ratioed against the keeper
Nsixteenth_sbn sixteenth_qb ck500 sixteenth_mb vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nsixteenth_sbp sixteenth_qb ck500b sixteenth_mb vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: matches the other rail
Nsixteenth_kp sixteenth_q sixteenth_qb vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nsixteenth_kn sixteenth_q sixteenth_qb vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nsixteenth_kbp sixteenth_qb sixteenth_q vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nsixteenth_kwp sixteenth_qb wake vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only
Nsixteenth_kbn sixteenth_qb sixteenth_q sixteenth_kx vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: rvt keeper, weak against the master
Nsixteenth_kwn sixteenth_kx wake vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ 1 fin: clear only

* 250 MHz output; count_drive is also the toggle feedback
Nprecp count_drive sixteenth_q vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: fanout two into the driver
Nprecn count_drive sixteenth_q vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: fanout two into the driver
Nocp clk_count count_drive vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: 4 fF of wire and the logic's clock pin
Nocn clk_count count_drive vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ 4 fins: 4 fF of wire and the logic's clock pin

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
Cw_eighth_in eighth_in vss {0.15f*cap_scale*wire_scale}
Cw_eighth_x eighth_x vss {0.15f*cap_scale*wire_scale}
Cw_eighth_mb eighth_mb vss {0.15f*cap_scale*wire_scale}
Cw_eighth_mx eighth_mx vss {0.15f*cap_scale*wire_scale}
Cw_eighth_m eighth_m vss {0.15f*cap_scale*wire_scale}
Cw_eighth_q eighth_q vss {0.15f*cap_scale*wire_scale}
Cw_eighth_qb eighth_qb vss {0.15f*cap_scale*wire_scale}
Cw_eighth_kx eighth_kx vss {0.15f*cap_scale*wire_scale}
Cw_ck500 ck500 vss {2f*cap_scale*wire_scale}
Cw_ck500b ck500b vss {2f*cap_scale*wire_scale}
Cw_sixteenth_in sixteenth_in vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_x sixteenth_x vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_mb sixteenth_mb vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_mx sixteenth_mx vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_m sixteenth_m vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_q sixteenth_q vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_qb sixteenth_qb vss {0.15f*cap_scale*wire_scale}
Cw_sixteenth_kx sixteenth_kx vss {0.15f*cap_scale*wire_scale}
Cw_count_drive count_drive vss {0.15f*cap_scale*wire_scale}
Cw_clk_count clk_count vss {2f*cap_scale*wire_scale}

.ends divider
