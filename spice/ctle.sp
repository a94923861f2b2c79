* ctle: source-degenerated CTLE with split tail and fixed boost

.subckt ctle inp inn outp outn wake vbn vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* wake inverter
Nwake_p wake_b wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static control, no speed needed
Nwake_n wake_b wake vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static control, no speed needed
Cw_wake_b wake_b vss {0.15f*cap_scale*wire_scale}

* tail bias gate
* In sleep the gate is cut from vbn and clamped to vss. No filter cap is added here because vbn
* has only 20 uA to charge it, and a few hundred fF would stretch the wake-up past 4 ns.
Npass_n vbn wake tail_gate vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: only charges the tail gates
Npass_p vbn wake_b tail_gate vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: only charges the tail gates
Nclamp tail_gate wake_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: holds the tails off in sleep
Cw_tail_gate tail_gate vss {0.15f*cap_scale*wire_scale}

* input pair
Nin_p outn inp src_p vss nmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 64 fins: 6 uA a fin keeps gm*RL near 2.2 and Vgs under 0.29 V
Nin_n outp inn src_n vss nmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 64 fins: 6 uA a fin keeps gm*RL near 2.2 and Vgs under 0.29 V

* split tail
* 88 fins mirror 22 times vbn, about 0.4 mA a side with 0.13 V across the tail at a 0.42 V input.
Ntail_p src_p tail_gate vss vss nmos_lvt l=20n nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_edge+end_edge} pdej={88*fin_edge+end_edge} $ 88 fins: 0.4 mA at 0.13 V drain
Ntail_n src_n tail_gate vss vss nmos_lvt l=20n nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_edge+end_edge} pdej={88*fin_edge+end_edge} $ 88 fins: 0.4 mA at 0.13 V drain

* degeneration
* Rs sets the boost, 1 + gm*Rs/2 or 11 dB on paper, which the load pole and the pair's output
* resistance bring to the 8 to 9 dB the bench measures. Cs puts the zero low, near 0.55 GHz, so 4 GHz sits
* close to the flat top and the +-20 % RC spread moves the peaking by less than 1 dB.
Rdegen src_p src_n {1150*res_scale}
Cdegen src_p src_n {250f*cap_scale}
Cw_src_p src_p vss {0.15f*cap_scale*wire_scale}
Cw_src_n src_n vss {0.15f*cap_scale*wire_scale}

* loads
* I*RL is about 0.2 V, so the output common mode stays above 0.45 V at ss.
Rload_p vdd outp {500*res_scale}
Rload_n vdd outn {500*res_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}

.ends ctle
