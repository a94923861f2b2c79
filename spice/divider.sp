* Static divide-by-two and divide-by-four from clk0

.subckt divider clk clk2g clk2gb clk1g clk1gb wake vdd vss

* first toggle, clocked by clk
* Wake is the active-low clear. It forces both latches of each flop through NAND gates rather than overpowering them, so clk2g and clk1g always start low and sleep has a single DC solution.
Nck1p ckb1 clk vdd vdd pmos_lvt l=20n nfin=2
Nck1n ckb1 clk vss vss nmos_lvt l=20n nfin=2
Nin1n m1 ckb1 qb1 vss nmos_lvt l=20n nfin=2   $ 2 fins: settles well inside the 125 ps half period at ss
Nin1p m1 clk qb1 vdd pmos_lvt l=20n nfin=2
Nna1p mo1 m1 vdd vdd pmos_lvt l=20n nfin=2
Nnr1p mo1 wake vdd vdd pmos_lvt l=20n nfin=1
Nna1n mo1 m1 mx1 vss nmos_lvt l=20n nfin=2
Nnr1n mx1 wake vss vss nmos_lvt l=20n nfin=2
Nmf1p fm1 mo1 vdd vdd pmos_lvt l=20n nfin=1
Nmf1n fm1 mo1 vss vss nmos_lvt l=20n nfin=1
Nmh1n m1 clk fm1 vss nmos_lvt l=20n nfin=1
Nmh1p m1 ckb1 fm1 vdd pmos_lvt l=20n nfin=1
Nsl1n s1 clk mo1 vss nmos_lvt l=20n nfin=2
Nsl1p s1 ckb1 mo1 vdd pmos_lvt l=20n nfin=2
Nq1p q1 s1 vdd vdd pmos_lvt l=20n nfin=2
Nq1n q1 s1 vss vss nmos_lvt l=20n nfin=2
Nqb1p qb1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nqr1p qb1 wake vdd vdd pmos_lvt l=20n nfin=1
Nqb1n qb1 q1 qx1 vss nmos_lvt l=20n nfin=2
Nqr1n qx1 wake vss vss nmos_lvt l=20n nfin=2
Nsh1n s1 ckb1 qb1 vss nmos_lvt l=20n nfin=1
Nsh1p s1 clk qb1 vdd pmos_lvt l=20n nfin=1

* 2 GHz outputs
No2p clk2g qb1 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: the second toggle and the deserialisers
No2n clk2g qb1 vss vss nmos_lvt l=20n nfin=4
No2bp clk2gb q1 vdd vdd pmos_lvt l=20n nfin=3
No2bn clk2gb q1 vss vss nmos_lvt l=20n nfin=3

* second toggle, clocked by clk2g
Nck2p ckb2 clk2g vdd vdd pmos_lvt l=20n nfin=1
Nck2n ckb2 clk2g vss vss nmos_lvt l=20n nfin=1
Nin2n m2 ckb2 qb2 vss nmos_lvt l=20n nfin=1   $ 1 fin: 2 GHz clock, half the speed needed
Nin2p m2 clk2g qb2 vdd pmos_lvt l=20n nfin=1
Nna2p mo2 m2 vdd vdd pmos_lvt l=20n nfin=1
Nnr2p mo2 wake vdd vdd pmos_lvt l=20n nfin=1
Nna2n mo2 m2 mx2 vss nmos_lvt l=20n nfin=2
Nnr2n mx2 wake vss vss nmos_lvt l=20n nfin=2
Nmf2p fm2 mo2 vdd vdd pmos_lvt l=20n nfin=1
Nmf2n fm2 mo2 vss vss nmos_lvt l=20n nfin=1
Nmh2n m2 clk2g fm2 vss nmos_lvt l=20n nfin=1
Nmh2p m2 ckb2 fm2 vdd pmos_lvt l=20n nfin=1
Nsl2n s2 clk2g mo2 vss nmos_lvt l=20n nfin=1
Nsl2p s2 ckb2 mo2 vdd pmos_lvt l=20n nfin=1
Nq2p q2 s2 vdd vdd pmos_lvt l=20n nfin=2
Nq2n q2 s2 vss vss nmos_lvt l=20n nfin=2
Nqb2p qb2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nqr2p qb2 wake vdd vdd pmos_lvt l=20n nfin=1
Nqb2n qb2 q2 qx2 vss nmos_lvt l=20n nfin=2
Nqr2n qx2 wake vss vss nmos_lvt l=20n nfin=2
Nsh2n s2 ckb2 qb2 vss nmos_lvt l=20n nfin=1
Nsh2p s2 clk2g qb2 vdd pmos_lvt l=20n nfin=1

* 1 GHz outputs
* The complements are taken one gate earlier than the true outputs, so clk1gb leads clk1g by about 12 ps at tt (clk2gb by a little less).
No1p clk1g qb2 vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: the deserialisers and the 1 GHz port
No1n clk1g qb2 vss vss nmos_lvt l=20n nfin=3
No1bp clk1gb q2 vdd vdd pmos_lvt l=20n nfin=3
No1bn clk1gb q2 vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw_ckb1 ckb1 vss {2f*cap_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Cw_mo1 mo1 vss {0.15f*cap_scale*wire_scale}
Cw_mx1 mx1 vss {0.15f*cap_scale*wire_scale}
Cw_fm1 fm1 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cw_qx1 qx1 vss {0.15f*cap_scale*wire_scale}
Cw_clk2g clk2g vss {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb vss {2f*cap_scale*wire_scale}
Cw_ckb2 ckb2 vss {2f*cap_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Cw_mo2 mo2 vss {0.15f*cap_scale*wire_scale}
Cw_mx2 mx2 vss {0.15f*cap_scale*wire_scale}
Cw_fm2 fm2 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cw_qx2 qx2 vss {0.15f*cap_scale*wire_scale}
Cw_clk1g clk1g vss {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb vss {2f*cap_scale*wire_scale}

.ends divider
