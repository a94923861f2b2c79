* Ring-stage clock buffer, restores full swing

.subckt clock_buffer inp inn outp outn vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* level restore
* The ring swings only up to its own supply (about 0.45 V), so the inputs mainly drive NMOS pull-downs and a cross-coupled PMOS pair pulls the other side to vdd. The rvt pull-ups on the inputs hold both sides high while the ring sleeps, which keeps the operating point well defined.
Ninp abar inp vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}   $ slvt: full drive from a 0.4 V high level at ff
Ninn bbar inn vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Ncrossa abar bbar vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}   $ 2 fins: half the pull-down strength, so the pull-down wins at ss
Ncrossb bbar abar vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Npullp abar inp vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}   $ rvt, 1 fin: little fight when inp is at the ring high level
Npulln bbar inn vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}

* output drivers
Noutpp outp abar vdd vdd pmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_edge+end_edge} pdej={7*fin_edge+end_edge}   $ 7 fins: about 20 ps edges into 10 fF
Noutpn outp abar vss vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_edge+end_edge} pdej={7*fin_edge+end_edge}
Noutnp outn bbar vdd vdd pmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_edge+end_edge} pdej={7*fin_edge+end_edge}
Noutnn outn bbar vss vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_edge+end_edge} pdej={7*fin_edge+end_edge}

* wire loads
Cw_abar abar vss {0.15f*cap_scale*wire_scale}
Cw_bbar bbar vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {2f*cap_scale*wire_scale}
Cw_outn outn vss {2f*cap_scale*wire_scale}

.ends clock_buffer
