Narvo deser4 testbench: four 1:4 deserialisers on the macro's clock buffers, divider and slicers

.include header.spice
.include cells.spice
.option klu

* Extra load on clk_1g, swept below to stretch the divider delay
.param c_late=0
* The ring swings 0.33 V at tt and 0.43 V at ss with doubled wire loads when it runs at 4 GHz.
.param ring_high=0.4

* Bench parts
* The output carries the next gate's load. Left bare, a word of these switching together
* gave sub-picosecond edges that stopped the transient at ff.
.subckt bench_logic_input a vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Croute a vss {1f*cap_scale}
Cnext y vss {1f*cap_scale}
.ends bench_logic_input

* Supplies
* The four deserialisers alone sit on vdd, so its current is their power.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake {1k*res_scale}

* Ring stand-in
* The VCO is left out so that this bench does not move with its band placement. Each ring node
* is a 4 GHz trapezoid of the ring's swing and about 40-ps edges behind roughly the output
* resistance of a ring stage. s1p rises through half swing at 100 ps, and each stage lags the
* one before by an eighth of the period, inverted.
Vring_s1p src_s1p 0 pulse(0 {ring_high} 77.5p 45p 45p 80p 250p)
Vring_s1n src_s1n 0 pulse(0 {ring_high} 202.5p 45p 45p 80p 250p)
Vring_s2p src_s2p 0 pulse(0 {ring_high} 233.75p 45p 45p 80p 250p)
Vring_s2n src_s2n 0 pulse(0 {ring_high} 108.75p 45p 45p 80p 250p)
Vring_s3p src_s3p 0 pulse(0 {ring_high} 140p 45p 45p 80p 250p)
Vring_s3n src_s3n 0 pulse(0 {ring_high} 265p 45p 45p 80p 250p)
Vring_s4p src_s4p 0 pulse(0 {ring_high} 296.25p 45p 45p 80p 250p)
Vring_s4n src_s4n 0 pulse(0 {ring_high} 171.25p 45p 45p 80p 250p)
Rring_s1p src_s1p s1p {1k*res_scale}
Rring_s1n src_s1n s1n {1k*res_scale}
Rring_s2p src_s2p s2p {1k*res_scale}
Rring_s2n src_s2n s2n {1k*res_scale}
Rring_s3p src_s3p s3p {1k*res_scale}
Rring_s3n src_s3n s3n {1k*res_scale}
Rring_s4p src_s4p s4p {1k*res_scale}
Rring_s4n src_s4n s4n {1k*res_scale}

* Clock buffers, dummies and divider, as in rx_clocking
Xbuf1 s1p s1n clk0 clk180 vbench 0 clock_buffer
Xbuf2 s2p s2n dummy2p dummy2n vbench 0 clock_buffer
Xbuf3 s3p s3n clk90 clk270 vbench 0 clock_buffer
Xbuf4 s4p s4n dummy4p dummy4n vbench 0 clock_buffer
Xdiv clk0 clk2g clk2gb clk_1g clk_1gb clk_count wake vbench 0 divider
Cdummy2p dummy2p 0 {1.6f*cap_scale}
Cdummy2n dummy2n 0 {1.6f*cap_scale}
Cdummy4p dummy4p 0 {1.6f*cap_scale}
Cdummy4n dummy4n 0 {1.6f*cap_scale}
Cw_s1p s1p 0 {2f*cap_scale*wire_scale}
Cw_s1n s1n 0 {2f*cap_scale*wire_scale}
Cw_s2p s2p 0 {2f*cap_scale*wire_scale}
Cw_s2n s2n 0 {2f*cap_scale*wire_scale}
Cw_s3p s3p 0 {2f*cap_scale*wire_scale}
Cw_s3n s3n 0 {2f*cap_scale*wire_scale}
Cw_s4p s4p 0 {2f*cap_scale*wire_scale}
Cw_s4n s4n 0 {2f*cap_scale*wire_scale}
Cw_clk0 clk0 0 {2f*cap_scale*wire_scale}
Cw_clk90 clk90 0 {2f*cap_scale*wire_scale}
Cw_clk180 clk180 0 {2f*cap_scale*wire_scale}
Cw_clk270 clk270 0 {2f*cap_scale*wire_scale}
Cw_clk2g clk2g 0 {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb 0 {2f*cap_scale*wire_scale}
Cw_clk1g clk_1g 0 {2f*cap_scale*wire_scale}
Cw_clk1gb clk_1gb 0 {2f*cap_scale*wire_scale}
Cw_clk_count clk_count 0 {2f*cap_scale*wire_scale}
* clk_count into a 2-fin inverter, the size of the logic's clock buffer input
Ncount_p count_in clk_count vbench vbench pmos_lvt l=20n nfin=2
Ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
Ccount_in count_in 0 1f
Cw_dummy2p dummy2p 0 {2f*cap_scale*wire_scale}
Cw_dummy2n dummy2n 0 {2f*cap_scale*wire_scale}
Cw_dummy4p dummy4p 0 {2f*cap_scale*wire_scale}
Cw_dummy4n dummy4n 0 {2f*cap_scale*wire_scale}
Clate clk_1g 0 {c_late*cap_scale}
Xload_clk1g clk_1g vbench 0 bench_logic_input

* Slicer inputs
* Each slicer gets a PRBS7 stream of its own, one symbol per clock, so the edge slicers decide
* as firmly as the data slicers. A symbol changes about 125 ps after the slicer's clock edge.
* Every third symbol is 20 mV differential and the rest are 150 mV, which gives the slowest and
* the fastest decisions. The sources sit behind the CTLE's load resistance.
Vcm vcm 0 0.5
Vpos_d0 pos_d0 vcm pwl(
+ 0.0p -10m 270.0p -10m 290.0p -75m 770.0p -75m 790.0p 10m 1020.0p 10m 1040.0p -75m 1270.0p -75m
+ 1290.0p 75m 1520.0p 75m 1540.0p 10m 1770.0p 10m 1790.0p -75m 2270.0p -75m 2290.0p 10m 2520.0p 10m
+ 2540.0p 75m 3020.0p 75m 3040.0p -10m 3270.0p -10m 3290.0p 75m 3520.0p 75m 3540.0p -75m 3770.0p -75m
+ 3790.0p 10m 4020.0p 10m 4040.0p -75m 4520.0p -75m 4540.0p 10m 4770.0p 10m 4790.0p 75m 5270.0p 75m
+ 5290.0p 10m 5520.0p 10m 5540.0p 75m 5770.0p 75m 5790.0p -75m 6020.0p -75m 6040.0p 10m 6270.0p 10m
+ 6290.0p -75m 6770.0p -75m 6790.0p -10m 7020.0p -10m 7040.0p -75m 7270.0p -75m 7290.0p 75m 7520.0p 75m
+ 7540.0p 10m 7770.0p 10m 7790.0p 75m 8020.0p 75m 8040.0p -75m 8270.0p -75m 8290.0p -10m 8520.0p -10m
+ 8540.0p -75m 8770.0p -75m 8790.0p 75m 9020.0p 75m 9040.0p -10m 9270.0p -10m 9290.0p -75m 9520.0p -75m
+ 9540.0p 75m 9770.0p 75m 9790.0p -10m 10020.0p -10m 10040.0p -75m 10270.0p -75m 10290.0p 75m 10520.0p 75m
+ 10540.0p 10m 10770.0p 10m 10790.0p -75m 11020.0p -75m 11040.0p 75m 11270.0p 75m 11290.0p 10m)
Vneg_d0 vcm neg_d0 pwl(
+ 0.0p -10m 270.0p -10m 290.0p -75m 770.0p -75m 790.0p 10m 1020.0p 10m 1040.0p -75m 1270.0p -75m
+ 1290.0p 75m 1520.0p 75m 1540.0p 10m 1770.0p 10m 1790.0p -75m 2270.0p -75m 2290.0p 10m 2520.0p 10m
+ 2540.0p 75m 3020.0p 75m 3040.0p -10m 3270.0p -10m 3290.0p 75m 3520.0p 75m 3540.0p -75m 3770.0p -75m
+ 3790.0p 10m 4020.0p 10m 4040.0p -75m 4520.0p -75m 4540.0p 10m 4770.0p 10m 4790.0p 75m 5270.0p 75m
+ 5290.0p 10m 5520.0p 10m 5540.0p 75m 5770.0p 75m 5790.0p -75m 6020.0p -75m 6040.0p 10m 6270.0p 10m
+ 6290.0p -75m 6770.0p -75m 6790.0p -10m 7020.0p -10m 7040.0p -75m 7270.0p -75m 7290.0p 75m 7520.0p 75m
+ 7540.0p 10m 7770.0p 10m 7790.0p 75m 8020.0p 75m 8040.0p -75m 8270.0p -75m 8290.0p -10m 8520.0p -10m
+ 8540.0p -75m 8770.0p -75m 8790.0p 75m 9020.0p 75m 9040.0p -10m 9270.0p -10m 9290.0p -75m 9520.0p -75m
+ 9540.0p 75m 9770.0p 75m 9790.0p -10m 10020.0p -10m 10040.0p -75m 10270.0p -75m 10290.0p 75m 10520.0p 75m
+ 10540.0p 10m 10770.0p 10m 10790.0p -75m 11020.0p -75m 11040.0p 75m 11270.0p 75m 11290.0p 10m)
Vpos_e90 pos_e90 vcm pwl(
+ 0.0p -75m 582.5p -75m 602.5p -10m 832.5p -10m 852.5p 75m 1082.5p 75m 1102.5p -75m 1332.5p -75m
+ 1352.5p -10m 1582.5p -10m 1602.5p 75m 1832.5p 75m 1852.5p -75m 2082.5p -75m 2102.5p -10m 2332.5p -10m
+ 2352.5p 75m 2832.5p 75m 2852.5p -10m 3082.5p -10m 3102.5p 75m 3582.5p 75m 3602.5p -10m 3832.5p -10m
+ 3852.5p 75m 4082.5p 75m 4102.5p -75m 4332.5p -75m 4352.5p 10m 4582.5p 10m 4602.5p 75m 4832.5p 75m
+ 4852.5p -75m 5082.5p -75m 5102.5p 10m 5332.5p 10m 5352.5p 75m 5832.5p 75m 5852.5p 10m 6082.5p 10m
+ 6102.5p -75m 6332.5p -75m 6352.5p 75m 6582.5p 75m 6602.5p 10m 6832.5p 10m 6852.5p -75m 7332.5p -75m
+ 7352.5p -10m 7582.5p -10m 7602.5p 75m 8082.5p 75m 8102.5p -10m 8332.5p -10m 8352.5p 75m 8582.5p 75m
+ 8602.5p -75m 8832.5p -75m 8852.5p -10m 9082.5p -10m 9102.5p 75m 9332.5p 75m 9352.5p -75m 9582.5p -75m
+ 9602.5p 10m 9832.5p 10m 9852.5p 75m 10332.5p 75m 10352.5p -10m 10582.5p -10m 10602.5p 75m 11082.5p 75m
+ 11102.5p 10m 11332.5p 10m 11352.5p -75m)
Vneg_e90 vcm neg_e90 pwl(
+ 0.0p -75m 582.5p -75m 602.5p -10m 832.5p -10m 852.5p 75m 1082.5p 75m 1102.5p -75m 1332.5p -75m
+ 1352.5p -10m 1582.5p -10m 1602.5p 75m 1832.5p 75m 1852.5p -75m 2082.5p -75m 2102.5p -10m 2332.5p -10m
+ 2352.5p 75m 2832.5p 75m 2852.5p -10m 3082.5p -10m 3102.5p 75m 3582.5p 75m 3602.5p -10m 3832.5p -10m
+ 3852.5p 75m 4082.5p 75m 4102.5p -75m 4332.5p -75m 4352.5p 10m 4582.5p 10m 4602.5p 75m 4832.5p 75m
+ 4852.5p -75m 5082.5p -75m 5102.5p 10m 5332.5p 10m 5352.5p 75m 5832.5p 75m 5852.5p 10m 6082.5p 10m
+ 6102.5p -75m 6332.5p -75m 6352.5p 75m 6582.5p 75m 6602.5p 10m 6832.5p 10m 6852.5p -75m 7332.5p -75m
+ 7352.5p -10m 7582.5p -10m 7602.5p 75m 8082.5p 75m 8102.5p -10m 8332.5p -10m 8352.5p 75m 8582.5p 75m
+ 8602.5p -75m 8832.5p -75m 8852.5p -10m 9082.5p -10m 9102.5p 75m 9332.5p 75m 9352.5p -75m 9582.5p -75m
+ 9602.5p 10m 9832.5p 10m 9852.5p 75m 10332.5p 75m 10352.5p -10m 10582.5p -10m 10602.5p 75m 11082.5p 75m
+ 11102.5p 10m 11332.5p 10m 11352.5p -75m)
Vpos_d180 pos_d180 vcm pwl(
+ 0.0p -75m 395.0p -75m 415.0p 10m 645.0p 10m 665.0p -75m 1145.0p -75m 1165.0p 10m 1395.0p 10m
+ 1415.0p -75m 1645.0p -75m 1665.0p 75m 1895.0p 75m 1915.0p 10m 2145.0p 10m 2165.0p 75m 2395.0p 75m
+ 2415.0p -75m 2645.0p -75m 2665.0p 10m 2895.0p 10m 2915.0p 75m 3395.0p 75m 3415.0p -10m 3645.0p -10m
+ 3665.0p -75m 3895.0p -75m 3915.0p 75m 4145.0p 75m 4165.0p 10m 4395.0p 10m 4415.0p -75m 4895.0p -75m
+ 4915.0p 10m 5145.0p 10m 5165.0p -75m 5395.0p -75m 5415.0p 75m 5645.0p 75m 5665.0p -10m 5895.0p -10m
+ 5915.0p 75m 6145.0p 75m 6165.0p -75m 6395.0p -75m 6415.0p 10m 6645.0p 10m 6665.0p 75m 7145.0p 75m
+ 7165.0p 10m 7395.0p 10m 7415.0p 75m 7895.0p 75m 7915.0p 10m 8145.0p 10m 8165.0p -75m 8645.0p -75m
+ 8665.0p -10m 8895.0p -10m 8915.0p -75m 9395.0p -75m 9415.0p -10m 9645.0p -10m 9665.0p 75m 9895.0p 75m
+ 9915.0p -75m 10145.0p -75m 10165.0p -10m 10395.0p -10m 10415.0p -75m 10895.0p -75m 10915.0p -10m 11145.0p -10m
+ 11165.0p 75m)
Vneg_d180 vcm neg_d180 pwl(
+ 0.0p -75m 395.0p -75m 415.0p 10m 645.0p 10m 665.0p -75m 1145.0p -75m 1165.0p 10m 1395.0p 10m
+ 1415.0p -75m 1645.0p -75m 1665.0p 75m 1895.0p 75m 1915.0p 10m 2145.0p 10m 2165.0p 75m 2395.0p 75m
+ 2415.0p -75m 2645.0p -75m 2665.0p 10m 2895.0p 10m 2915.0p 75m 3395.0p 75m 3415.0p -10m 3645.0p -10m
+ 3665.0p -75m 3895.0p -75m 3915.0p 75m 4145.0p 75m 4165.0p 10m 4395.0p 10m 4415.0p -75m 4895.0p -75m
+ 4915.0p 10m 5145.0p 10m 5165.0p -75m 5395.0p -75m 5415.0p 75m 5645.0p 75m 5665.0p -10m 5895.0p -10m
+ 5915.0p 75m 6145.0p 75m 6165.0p -75m 6395.0p -75m 6415.0p 10m 6645.0p 10m 6665.0p 75m 7145.0p 75m
+ 7165.0p 10m 7395.0p 10m 7415.0p 75m 7895.0p 75m 7915.0p 10m 8145.0p 10m 8165.0p -75m 8645.0p -75m
+ 8665.0p -10m 8895.0p -10m 8915.0p -75m 9395.0p -75m 9415.0p -10m 9645.0p -10m 9665.0p 75m 9895.0p 75m
+ 9915.0p -75m 10145.0p -75m 10165.0p -10m 10395.0p -10m 10415.0p -75m 10895.0p -75m 10915.0p -10m 11145.0p -10m
+ 11165.0p 75m)
Vpos_e270 pos_e270 vcm pwl(
+ 0.0p -10m 457.5p -10m 477.5p -75m 957.5p -75m 977.5p -10m 1207.5p -10m 1227.5p -75m 1707.5p -75m
+ 1727.5p 10m 1957.5p 10m 1977.5p -75m 2457.5p -75m 2477.5p -10m 2707.5p -10m 2727.5p -75m 3207.5p -75m
+ 3227.5p 10m 3457.5p 10m 3477.5p 75m 3707.5p 75m 3727.5p -75m 3957.5p -75m 3977.5p -10m 4207.5p -10m
+ 4227.5p -75m 4707.5p -75m 4727.5p 10m 4957.5p 10m 4977.5p -75m 5207.5p -75m 5227.5p 75m 5457.5p 75m
+ 5477.5p -10m 5707.5p -10m 5727.5p -75m 6207.5p -75m 6227.5p 10m 6457.5p 10m 6477.5p 75m 6957.5p 75m
+ 6977.5p 10m 7207.5p 10m 7227.5p -75m 7707.5p -75m 7727.5p 10m 7957.5p 10m 7977.5p -75m 8457.5p -75m
+ 8477.5p -10m 8707.5p -10m 8727.5p 75m 8957.5p 75m 8977.5p -75m 9207.5p -75m 9227.5p 10m 9457.5p 10m
+ 9477.5p 75m 9707.5p 75m 9727.5p -75m 9957.5p -75m 9977.5p -10m 10207.5p -10m 10227.5p 75m 10707.5p 75m
+ 10727.5p 10m 10957.5p 10m 10977.5p -75m 11207.5p -75m 11227.5p 75m 11457.5p 75m 11477.5p -10m)
Vneg_e270 vcm neg_e270 pwl(
+ 0.0p -10m 457.5p -10m 477.5p -75m 957.5p -75m 977.5p -10m 1207.5p -10m 1227.5p -75m 1707.5p -75m
+ 1727.5p 10m 1957.5p 10m 1977.5p -75m 2457.5p -75m 2477.5p -10m 2707.5p -10m 2727.5p -75m 3207.5p -75m
+ 3227.5p 10m 3457.5p 10m 3477.5p 75m 3707.5p 75m 3727.5p -75m 3957.5p -75m 3977.5p -10m 4207.5p -10m
+ 4227.5p -75m 4707.5p -75m 4727.5p 10m 4957.5p 10m 4977.5p -75m 5207.5p -75m 5227.5p 75m 5457.5p 75m
+ 5477.5p -10m 5707.5p -10m 5727.5p -75m 6207.5p -75m 6227.5p 10m 6457.5p 10m 6477.5p 75m 6957.5p 75m
+ 6977.5p 10m 7207.5p 10m 7227.5p -75m 7707.5p -75m 7727.5p 10m 7957.5p 10m 7977.5p -75m 8457.5p -75m
+ 8477.5p -10m 8707.5p -10m 8727.5p 75m 8957.5p 75m 8977.5p -75m 9207.5p -75m 9227.5p 10m 9457.5p 10m
+ 9477.5p 75m 9707.5p 75m 9727.5p -75m 9957.5p -75m 9977.5p -10m 10207.5p -10m 10227.5p 75m 10707.5p 75m
+ 10727.5p 10m 10957.5p 10m 10977.5p -75m 11207.5p -75m 11227.5p 75m 11457.5p 75m 11477.5p -10m)
Rpos_d0 pos_d0 inp_d0 {500*res_scale}
Rneg_d0 neg_d0 inn_d0 {500*res_scale}
Rpos_e90 pos_e90 inp_e90 {500*res_scale}
Rneg_e90 neg_e90 inn_e90 {500*res_scale}
Rpos_d180 pos_d180 inp_d180 {500*res_scale}
Rneg_d180 neg_d180 inn_d180 {500*res_scale}
Rpos_e270 pos_e270 inp_e270 {500*res_scale}
Rneg_e270 neg_e270 inn_e270 {500*res_scale}
Cw_inp_d0 inp_d0 0 {0.15f*cap_scale*wire_scale}
Cw_inn_d0 inn_d0 0 {0.15f*cap_scale*wire_scale}
Cw_inp_e90 inp_e90 0 {0.15f*cap_scale*wire_scale}
Cw_inn_e90 inn_e90 0 {0.15f*cap_scale*wire_scale}
Cw_inp_d180 inp_d180 0 {0.15f*cap_scale*wire_scale}
Cw_inn_d180 inn_d180 0 {0.15f*cap_scale*wire_scale}
Cw_inp_e270 inp_e270 0 {0.15f*cap_scale*wire_scale}
Cw_inn_e270 inn_e270 0 {0.15f*cap_scale*wire_scale}

* Slicers, phase detector and deserialisers, as in rx_samplers, trims at code 0
Xbias wake vbn vbench 0 bias
Xd0 inp_d0 inn_d0 clk0 d0 d0b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xe90 inp_e90 inn_e90 clk90 e90 e90b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xd180 inp_d180 inn_d180 clk180 d180 d180b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xe270 inp_e270 inn_e270 clk270 e270 e270b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vbench 0 alexander_pd
Xdes_d0 d0 clk270 clk180 clk_1g d0_q0 d0_q1 d0_q2 d0_q3 vdd 0 deser4
Xdes_d180 d180 clk0 clk180 clk_1g d180_q0 d180_q1 d180_q2 d180_q3 vdd 0 deser4
Xdes_e90 e90 clk270 clk180 clk_1g e90_q0 e90_q1 e90_q2 e90_q3 vdd 0 deser4
Xdes_e270 e270 clk180 clk180 clk_1g e270_q0 e270_q1 e270_q2 e270_q3 vdd 0 deser4
Cw_d0 d0 0 {0.15f*cap_scale*wire_scale}
Cw_d0b d0b 0 {0.15f*cap_scale*wire_scale}
Cw_e90 e90 0 {0.15f*cap_scale*wire_scale}
Cw_e90b e90b 0 {0.15f*cap_scale*wire_scale}
Cw_d180 d180 0 {0.15f*cap_scale*wire_scale}
Cw_d180b d180b 0 {0.15f*cap_scale*wire_scale}
Cw_e270 e270 0 {0.15f*cap_scale*wire_scale}
Cw_e270b e270b 0 {0.15f*cap_scale*wire_scale}
Cw_up0 up0 0 {0.15f*cap_scale*wire_scale}
Cw_dn0 dn0 0 {0.15f*cap_scale*wire_scale}
Cw_up1 up1 0 {0.15f*cap_scale*wire_scale}
Cw_dn1 dn1 0 {0.15f*cap_scale*wire_scale}

* Charge-pump switch on every detector output, a logic input on every word bit
Xload_up0 up0 vbench 0 bench_logic_input
Xload_dn0 dn0 vbench 0 bench_logic_input
Xload_up1 up1 vbench 0 bench_logic_input
Xload_dn1 dn1 vbench 0 bench_logic_input
Xload_d0_0 d0_q0 vbench 0 bench_logic_input
Xload_d0_1 d0_q1 vbench 0 bench_logic_input
Xload_d0_2 d0_q2 vbench 0 bench_logic_input
Xload_d0_3 d0_q3 vbench 0 bench_logic_input
Xload_e90_0 e90_q0 vbench 0 bench_logic_input
Xload_e90_1 e90_q1 vbench 0 bench_logic_input
Xload_e90_2 e90_q2 vbench 0 bench_logic_input
Xload_e90_3 e90_q3 vbench 0 bench_logic_input
Xload_d180_0 d180_q0 vbench 0 bench_logic_input
Xload_d180_1 d180_q1 vbench 0 bench_logic_input
Xload_d180_2 d180_q2 vbench 0 bench_logic_input
Xload_d180_3 d180_q3 vbench 0 bench_logic_input
Xload_e270_0 e270_q0 vbench 0 bench_logic_input
Xload_e270_1 e270_q1 vbench 0 bench_logic_input
Xload_e270_2 e270_q2 vbench 0 bench_logic_input
Xload_e270_3 e270_q3 vbench 0 bench_logic_input

.control
set noaskquit
save clk0 clk90 clk180 clk270 clk_1g d0 e90 d180 e270
+ inp_d0 inn_d0 inp_e90 inn_e90 inp_d180 inn_d180 inp_e270 inn_e270
+ d0_q0 d0_q1 d0_q2 d0_q3 e90_q0 e90_q1 e90_q2 e90_q3
+ d180_q0 d180_q1 d180_q2 d180_q3 e270_q0 e270_q1 e270_q2 e270_q3 vdd#branch

* Decision edge of q3 before the capturing clk0 edge, and slicer clock after clk0, per instance
compose lead_time values 500p 437.5p 375p 562.5p
compose phase values 0 62.5p 125p 187.5p

let errors_all = 0
let settle_all = 0
let words_all = 0
let run = 0
foreach load 0 8 16
  let load_value = $load*1e-15
  alterparam c_late = $&load_value
  reset
  * The dynamic nodes have no DC solution, so the run starts from zero.
  tran 1p 11n 0 2p uic
  linearize

  * clk_1g's first edge after wake, and the clk0 edge that made it
  let vsupply = vecmax(clk0)
  let vmid = vsupply/2
  meas tran t_clk1g when v(clk_1g)=$&vmid rise=1
  let t_search = t_clk1g - 200p
  meas tran t_clk0 when v(clk0)=$&vmid rise=1 td=$&t_search
  let tdiv_ps = (t_clk1g - t_clk0)*1e12
  let n = length(time)
  let cycle_time = time - t_clk1g - 1n*floor((time - t_clk1g)/1n)

  * Words 2 to 10
  * Each bit is read 500 ps after clk_1g rises and compared with the slicer's input at the
  * clock edge that decided it.
  let errors = 0
  let words = 0
  let settle = 0
  let din_early = 1n
  let din_late = 0
  let index = 0
  foreach name d0 e90 d180 e270
    let before = {$name}[0,n-2] gt vmid
    let after = {$name}[1,n-1] gt vmid
    let crossing = (before ne after)*(time[1,n-1] gt 1n)
    let slot = time[1,n-1] - t_clk0 - phase[index]
    let slot = slot - 250p*floor(slot/250p)
    let din_early = min(din_early, vecmin(slot + 1n*(1 - crossing)))
    let din_late = max(din_late, vecmax(slot*crossing))
    let input = inp_{$name} - inn_{$name}
    foreach bit 0 1 2 3
      let out = {$name}_q{$bit}
      let moving = (out gt 0.2*vsupply)*(out lt 0.8*vsupply)*(time gt t_clk1g + 2n)
      let settle = max(settle, vecmax(moving*cycle_time))
      let word = 2
      while word < 11
        let sample = floor((t_clk1g + word*1n + 500p)/1p + 0.5)
        let decision = t_clk0 + word*1n - lead_time[index] - (3 - $bit)*250p
        let expected = floor(decision/1p + 0.5)
        let sent = input[expected] gt 0
        let received = out[sample] gt vmid
        if sent ne received
          let errors = errors + 1
        end
        let word = word + 1
      end
    end
    let index = index + 1
  end
  let words = 9
  let settle_ps = settle*1e12
  let din_early_ps = din_early*1e12
  let din_late_ps = din_late*1e12
  echo "tdiv_load$load = $&tdiv_ps"
  echo "errors_load$load = $&errors"
  echo "settle_ps_load$load = $&settle_ps"
  let errors_all = errors_all + errors
  let settle_all = max(settle_all, settle)
  let words_all = words_all + words

  if run = 0
    meas tran i_supply avg i(vdd) from=3n to=11n
    let power_uw = -i_supply*vsupply*1e6
    echo "din_delay_min_ps = $&din_early_ps"
    echo "din_delay_max_ps = $&din_late_ps"
    echo "power_uw = $&power_uw"
  end
  let run = run + 1
end

let settle_all_ps = settle_all*1e12
echo "words = $&words_all"
echo "errors = $&errors_all"
echo "settle_ps = $&settle_all_ps"
quit
.endc

.end
