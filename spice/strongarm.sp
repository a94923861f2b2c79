* StrongARM slicer with SR latch and trim DAC (first cut)
.subckt strongarm inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8
Ninp intp inp tail vss nmos_lvt l=20n nfin=4
Ninn intn inn tail vss nmos_lvt l=20n nfin=4
Nlatp outn outp intp vss nmos_lvt l=20n nfin=2
Nlatn outp outn intn vss nmos_lvt l=20n nfin=2
Nplp outn outp vdd vdd pmos_lvt l=20n nfin=2
Npln outp outn vdd vdd pmos_lvt l=20n nfin=2
Nrip intp clk vdd vdd pmos_lvt l=20n nfin=1
Nrin intn clk vdd vdd pmos_lvt l=20n nfin=1
Nrop outp clk vdd vdd pmos_lvt l=20n nfin=2
Nron outn clk vdd vdd pmos_lvt l=20n nfin=2
* SR latch
Nisp sp outn vdd vdd pmos_lvt l=20n nfin=2
Nisn sp outn vss vss nmos_lvt l=20n nfin=1
Nirp rp outp vdd vdd pmos_lvt l=20n nfin=2
Nirn rp outp vss vss nmos_lvt l=20n nfin=1
Nqu q outn vdd vdd pmos_lvt l=20n nfin=3
Nqd q rp vss vss nmos_lvt l=20n nfin=3
Nbu qb outp vdd vdd pmos_lvt l=20n nfin=3
Nbd qb sp vss vss nmos_lvt l=20n nfin=3
Nkqp q qb vdd vdd pmos_rvt l=20n nfin=1
Nkqn q qb vss vss nmos_rvt l=20n nfin=1
Nkbp qb q vdd vdd pmos_rvt l=20n nfin=1
Nkbn qb q vss vss nmos_rvt l=20n nfin=1
Cw_sp sp vss {0.15f*cap_scale*wire_scale}
Cw_rp rp vss {0.15f*cap_scale*wire_scale}
* trim dac
Nbref pbias vbn vss vss nmos_lvt l=20n nfin=1
Npbd pbias pbias vdd vdd pmos_lvt l=20n nfin=2
Npbh bhi pbias vdd vdd pmos_lvt l=20n nfin=2
Npbl blo pbias vdd vdd pmos_lvt l=20n nfin=2
Nbhd bhi bhi vss vss nmos_lvt l=20n nfin=1
Nbld blo blo vss vss nmos_lvt l=20n nfin=16
Cbhi bhi vss {10f*cap_scale}
Cblo blo vss {10f*cap_scale}
Ngate dacs clk vss vss nmos_lvt l=20n nfin=4
Nc0 intp blo s0 vss nmos_lvt l=20n nfin=1
Nc1 intp blo s1 vss nmos_lvt l=20n nfin=2
Nc2 intp blo s2 vss nmos_lvt l=20n nfin=4
Nc3 intp blo s3 vss nmos_lvt l=20n nfin=8
Nc4 intp bhi s4 vss nmos_lvt l=20n nfin=1
Nc5 intp bhi s5 vss nmos_lvt l=20n nfin=2
Nc6 intp bhi s6 vss nmos_lvt l=20n nfin=4
Nc7 intn bhi s7 vss nmos_lvt l=20n nfin=8
Ns0 s0 t0 dacs vss nmos_lvt l=20n nfin=1
Ns1 s1 t1 dacs vss nmos_lvt l=20n nfin=1
Ns2 s2 t2 dacs vss nmos_lvt l=20n nfin=1
Ns3 s3 t3 dacs vss nmos_lvt l=20n nfin=1
Ns4 s4 t4 dacs vss nmos_lvt l=20n nfin=1
Ns5 s5 t5 dacs vss nmos_lvt l=20n nfin=1
Ns6 s6 t6 dacs vss nmos_lvt l=20n nfin=2
Ns7 s7 t7 dacs vss nmos_lvt l=20n nfin=4
Ndp intp vss vss vss nmos_lvt l=20n nfin=8
Ndn intn vss vss vss nmos_lvt l=20n nfin=22
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_intp intp vss {0.15f*cap_scale*wire_scale}
Cw_intn intn vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_q q vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_clk clk vss {2f*cap_scale*wire_scale}
.ends
