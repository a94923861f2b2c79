* Narvo receiver analog macro

* Clock generation: ring, quadrature buffers with dummies, dividers
.subckt rx_clocking ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270
+ clk2g clk2gb clk_1g clk_1gb clk_count vdd vss
xvco ctrl band0 band1 band2 band3 wake s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vco
xbuf1 s1p s1n clk0 clk180 vdd vss clock_buffer
xbuf2 s2p s2n dummy2p dummy2n vdd vss clock_buffer
xbuf3 s3p s3n clk90 clk270 vdd vss clock_buffer
xbuf4 s4p s4n dummy4p dummy4n vdd vss clock_buffer
xdiv clk0 clk2g clk2gb clk_1g clk_1gb clk_count wake vdd vss divider

* Dummy buffer loads, a slicer clock pin and two deserialiser clock pins
cdummy2p dummy2p vss {1.6f*cap_scale}
cdummy2n dummy2n vss {1.6f*cap_scale}
cdummy4p dummy4p vss {1.6f*cap_scale}
cdummy4n dummy4n vss {1.6f*cap_scale}

* Clock wires
cw_s1p s1p vss {2f*cap_scale*wire_scale}
cw_s1n s1n vss {2f*cap_scale*wire_scale}
cw_s2p s2p vss {2f*cap_scale*wire_scale}
cw_s2n s2n vss {2f*cap_scale*wire_scale}
cw_s3p s3p vss {2f*cap_scale*wire_scale}
cw_s3n s3n vss {2f*cap_scale*wire_scale}
cw_s4p s4p vss {2f*cap_scale*wire_scale}
cw_s4n s4n vss {2f*cap_scale*wire_scale}
cw_clk0 clk0 vss {2f*cap_scale*wire_scale}
cw_clk90 clk90 vss {2f*cap_scale*wire_scale}
cw_clk180 clk180 vss {2f*cap_scale*wire_scale}
cw_clk270 clk270 vss {2f*cap_scale*wire_scale}
cw_clk2g clk2g vss {2f*cap_scale*wire_scale}
cw_clk2gb clk2gb vss {2f*cap_scale*wire_scale}
cw_clk1g clk_1g vss {2f*cap_scale*wire_scale}
cw_clk1gb clk_1gb vss {2f*cap_scale*wire_scale}
cw_clk_count clk_count vss {2f*cap_scale*wire_scale}
cw_dummy2p dummy2p vss {2f*cap_scale*wire_scale}
cw_dummy2n dummy2n vss {2f*cap_scale*wire_scale}
cw_dummy4p dummy4p vss {2f*cap_scale*wire_scale}
cw_dummy4n dummy4n vss {2f*cap_scale*wire_scale}
.ends rx_clocking

* Slicers, phase detector and deserialisers
.subckt rx_samplers inp inn clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 trim_d0_7
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5 trim_e90_6 trim_e90_7
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7
+ up0 dn0 up1 dn1 data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 d0 d180 vbn vdd vss
xd0 inp inn clk0 d0 d0b trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5
+ trim_d0_6 trim_d0_7 vbn vdd vss strongarm
xe90 inp inn clk90 e90 e90b trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4
+ trim_e90_5 trim_e90_6 trim_e90_7 vbn vdd vss strongarm
xd180 inp inn clk180 d180 d180b trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3
+ trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7 vbn vdd vss strongarm
xe270 inp inn clk270 e270 e270b trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3
+ trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7 vbn vdd vss strongarm

xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd vss alexander_pd

* Each slicer is sampled once it has settled, then every word shifts on clk180
xdes_d0 d0 clk270 clk180 clk_1g data0 data1 data2 data3 vdd vss deser4
xdes_d180 d180 clk0 clk180 clk_1g data4 data5 data6 data7 vdd vss deser4
xdes_e90 e90 clk270 clk180 clk_1g edge0 edge1 edge2 edge3 vdd vss deser4
xdes_e270 e270 clk180 clk180 clk_1g edge4 edge5 edge6 edge7 vdd vss deser4

* Local wires
cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
cw_d0b d0b vss {0.15f*cap_scale*wire_scale}
cw_e90 e90 vss {0.15f*cap_scale*wire_scale}
cw_e90b e90b vss {0.15f*cap_scale*wire_scale}
cw_d180 d180 vss {0.15f*cap_scale*wire_scale}
cw_d180b d180b vss {0.15f*cap_scale*wire_scale}
cw_e270 e270 vss {0.15f*cap_scale*wire_scale}
cw_e270b e270b vss {0.15f*cap_scale*wire_scale}
cw_up0 up0 vss {0.15f*cap_scale*wire_scale}
cw_dn0 dn0 vss {0.15f*cap_scale*wire_scale}
cw_up1 up1 vss {0.15f*cap_scale*wire_scale}
cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
.ends rx_samplers

.subckt narvo_rx rxp rxn vdd vss wake preset track_force gear_at0 gear_at1 gear_at2 cal_short
+ band0 band1 band2 band3
+ centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7
+ cp_gain0 cp_gain1 cp_gain2 cp_gain3
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 trim_d0_7
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5 trim_e90_6 trim_e90_7
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_1g clk_count

* Line input
xfe rxp rxn fe_p fe_n cal_short vdd vss rx_frontend
xbias wake vbn vdd vss bias
xctle fe_p fe_n ctle_p ctle_n wake vbn vdd vss ctle

xsamp ctle_p ctle_n clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 trim_d0_7
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5 trim_e90_6 trim_e90_7
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7
+ up0 dn0 up1 dn1 data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 d0 d180 vbn vdd vss rx_samplers

* Clock recovery loop
xgear d0 d180 clk0 preset track_force gear_at0 gear_at1 gear_at2 track vdd vss gear_timer
xcp up0 dn0 up1 dn1 cp_gain0 cp_gain1 cp_gain2 cp_gain3 track preset vbn ctrl vdd vss
+ charge_pump
xlf ctrl dac preset vdd vss loop_filter
xdac centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7 dac vdd vss
+ centring_dac
xclk ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g
+ clk_1gb clk_count vdd vss rx_clocking

* Local wires
cw_fe_p fe_p vss {0.15f*cap_scale*wire_scale}
cw_fe_n fe_n vss {0.15f*cap_scale*wire_scale}
cw_ctle_p ctle_p vss {0.15f*cap_scale*wire_scale}
cw_ctle_n ctle_n vss {0.15f*cap_scale*wire_scale}
cw_vbn vbn vss {0.15f*cap_scale*wire_scale}
cw_ctrl ctrl vss {0.15f*cap_scale*wire_scale}
cw_dac dac vss {0.15f*cap_scale*wire_scale}
cw_track track vss {0.15f*cap_scale*wire_scale}
.ends narvo_rx
