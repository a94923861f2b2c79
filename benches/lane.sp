Narvo lane: bench transmitter, channel and receiver macro
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

* The run starts from zero state (uic) with the static blocks at their operating point
vsupply vdd 0 {vdd}

xtx emfp emfn txp txn bench_tx
* the line's DC state from the idle operating point (zero in that operating point's own run)
xchannel txp txn rxp rxn channel ch_ip={idle_ip} ch_in={idle_in} ch_vp={idle_vp} ch_vn={idle_vn}
xrx rxp rxn vdd 0 wake preset track_force gear_at0 gear_at1 gear_at2 cal_short
+ band0 band1 band2 band3
+ centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7
+ cp_gain0 cp_gain1 cp_gain2 cp_gain3
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 trim_d0_7
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5 trim_e90_6 trim_e90_7
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_1g clk_count narvo_rx

* Logic inputs on the outputs
cload_data0 data0 0 1f
cload_data1 data1 0 1f
cload_data2 data2 0 1f
cload_data3 data3 0 1f
cload_data4 data4 0 1f
cload_data5 data5 0 1f
cload_data6 data6 0 1f
cload_data7 data7 0 1f
cload_edge0 edge0 0 1f
cload_edge1 edge1 0 1f
cload_edge2 edge2 0 1f
cload_edge3 edge3 0 1f
cload_edge4 edge4 0 1f
cload_edge5 edge5 0 1f
cload_edge6 edge6 0 1f
cload_edge7 edge7 0 1f
cload_clk1g clk_1g 0 2f

* clk_count into a 2-fin inverter, the size of the logic's clock buffer input
vcount vdd_count 0 {vdd}
ncount_p count_in clk_count vdd_count vdd_count pmos_lvt l=20n nfin=2
ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
ccount_in count_in 0 1f

.control
set wr_singlescale
run
wrdata waves.txt v(xrx.ctle_p) v(xrx.ctle_n) v(xrx.clk0) v(xrx.clk180) v(clk_1g) i(vsupply) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5) v(edge6) v(edge7) v(xrx.track)
quit
.endc
.end
