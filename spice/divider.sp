* Static divide-by-two and divide-by-four from clk0
* Both toggle flops are cleared while wake is low, so clk2g and clk1g start low with a known phase.

.subckt divider clk clk2g clk2gb clk1g clk1gb wake vdd vss

* reset
Nrstp rst wake vdd vdd pmos_lvt l=20n nfin=1
Nrstn rst wake vss vss nmos_lvt l=20n nfin=1

* first toggle, clocked by clk
Nck1p ckb1 clk vdd vdd pmos_lvt l=20n nfin=2
Nck1n ckb1 clk vss vss nmos_lvt l=20n nfin=2
Nin1n m1 ckb1 qb1 vss nmos_lvt l=20n nfin=2   $ master open while clk is low
Nin1p m1 clk qb1 vdd pmos_lvt l=20n nfin=2
Nma1p mo1 m1 vdd vdd pmos_lvt l=20n nfin=2
Nmr1p mo1 wake vdd vdd pmos_lvt l=20n nfin=1
Nma1n mo1 m1 mx1 vss nmos_lvt l=20n nfin=2
Nmr1n mx1 wake vss vss nmos_lvt l=20n nfin=2
Nmk1p mk1 mo1 vdd vdd pmos_lvt l=20n nfin=1
Nmh1p m1 ckb1 mk1 vdd pmos_lvt l=20n nfin=1
Nmh1n m1 clk mh1 vss nmos_lvt l=20n nfin=1
Nmk1n mh1 mo1 vss vss nmos_lvt l=20n nfin=1
Nsl1n s1 clk mo1 vss nmos_lvt l=20n nfin=2   $ slave open while clk is high
Nsl1p s1 ckb1 mo1 vdd pmos_lvt l=20n nfin=2
Nsa1p sx1 s1 vdd vdd pmos_lvt l=20n nfin=2
Nsr1p q1 rst sx1 vdd pmos_lvt l=20n nfin=2
Nsa1n q1 s1 vss vss nmos_lvt l=20n nfin=2
Nsr1n q1 rst vss vss nmos_lvt l=20n nfin=1
Nsk1p sk1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nsh1p s1 clk sk1 vdd pmos_lvt l=20n nfin=1
Nsh1n s1 ckb1 sh1 vss nmos_lvt l=20n nfin=1
Nsk1n sh1 q1 vss vss nmos_lvt l=20n nfin=1
Nqb1p qb1 q1 vdd vdd pmos_lvt l=20n nfin=2
Nqb1n qb1 q1 vss vss nmos_lvt l=20n nfin=2

* 2 GHz outputs
No2p clk2g qb1 vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: drives the second toggle and the deserialisers
No2n clk2g qb1 vss vss nmos_lvt l=20n nfin=4
No2bp clk2gb q1 vdd vdd pmos_lvt l=20n nfin=3
No2bn clk2gb q1 vss vss nmos_lvt l=20n nfin=3

* second toggle, clocked by clk2g
Nck2p ckb2 clk2g vdd vdd pmos_lvt l=20n nfin=1
Nck2n ckb2 clk2g vss vss nmos_lvt l=20n nfin=1
Nin2n m2 ckb2 qb2 vss nmos_lvt l=20n nfin=1
Nin2p m2 clk2g qb2 vdd pmos_lvt l=20n nfin=1
Nma2p mo2 m2 vdd vdd pmos_lvt l=20n nfin=1
Nmr2p mo2 wake vdd vdd pmos_lvt l=20n nfin=1
Nma2n mo2 m2 mx2 vss nmos_lvt l=20n nfin=2
Nmr2n mx2 wake vss vss nmos_lvt l=20n nfin=2
Nmk2p mk2 mo2 vdd vdd pmos_lvt l=20n nfin=1
Nmh2p m2 ckb2 mk2 vdd pmos_lvt l=20n nfin=1
Nmh2n m2 clk2g mh2 vss nmos_lvt l=20n nfin=1
Nmk2n mh2 mo2 vss vss nmos_lvt l=20n nfin=1
Nsl2n s2 clk2g mo2 vss nmos_lvt l=20n nfin=1
Nsl2p s2 ckb2 mo2 vdd pmos_lvt l=20n nfin=1
Nsa2p sx2 s2 vdd vdd pmos_lvt l=20n nfin=2
Nsr2p q2 rst sx2 vdd pmos_lvt l=20n nfin=2
Nsa2n q2 s2 vss vss nmos_lvt l=20n nfin=1
Nsr2n q2 rst vss vss nmos_lvt l=20n nfin=1
Nsk2p sk2 q2 vdd vdd pmos_lvt l=20n nfin=1
Nsh2p s2 clk2g sk2 vdd pmos_lvt l=20n nfin=1
Nsh2n s2 ckb2 sh2 vss nmos_lvt l=20n nfin=1
Nsk2n sh2 q2 vss vss nmos_lvt l=20n nfin=1
Nqb2p qb2 q2 vdd vdd pmos_lvt l=20n nfin=2
Nqb2n qb2 q2 vss vss nmos_lvt l=20n nfin=2

* 1 GHz outputs
No1p clk1g qb2 vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: deserialiser clocks and the 1 GHz port
No1n clk1g qb2 vss vss nmos_lvt l=20n nfin=3
No1bp clk1gb q2 vdd vdd pmos_lvt l=20n nfin=3
No1bn clk1gb q2 vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw_rst rst vss {0.15f*cap_scale*wire_scale}
Cw_ckb1 ckb1 vss {2f*cap_scale*wire_scale}
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Cw_mo1 mo1 vss {0.15f*cap_scale*wire_scale}
Cw_mx1 mx1 vss {0.15f*cap_scale*wire_scale}
Cw_mk1 mk1 vss {0.15f*cap_scale*wire_scale}
Cw_mh1 mh1 vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_sx1 sx1 vss {0.15f*cap_scale*wire_scale}
Cw_sk1 sk1 vss {0.15f*cap_scale*wire_scale}
Cw_sh1 sh1 vss {0.15f*cap_scale*wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cw_clk2g clk2g vss {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb vss {2f*cap_scale*wire_scale}
Cw_ckb2 ckb2 vss {2f*cap_scale*wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Cw_mo2 mo2 vss {0.15f*cap_scale*wire_scale}
Cw_mx2 mx2 vss {0.15f*cap_scale*wire_scale}
Cw_mk2 mk2 vss {0.15f*cap_scale*wire_scale}
Cw_mh2 mh2 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_sx2 sx2 vss {0.15f*cap_scale*wire_scale}
Cw_sk2 sk2 vss {0.15f*cap_scale*wire_scale}
Cw_sh2 sh2 vss {0.15f*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cw_clk1g clk1g vss {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb vss {2f*cap_scale*wire_scale}

.ends divider
