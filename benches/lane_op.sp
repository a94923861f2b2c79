Narvo lane operating point of the static blocks, for the initial state of the lane run
.include header.spice
.include cells.spice
.include stimulus.spice

* The latches and the ring keep a whole-lane operating point from converging, so the
* lane starts from zero state with these static blocks set to their operating point.
* Instance and net names match narvo_rx.
.subckt rx_static rxp rxn vdd vss wake preset track_force gear_at0 gear_at1 gear_at2 cal_short
+ centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7
+ cp_gain0 cp_gain1 cp_gain2 cp_gain3 up0 dn0 up1 dn1
xfe rxp rxn fe_p fe_n cal_short vdd vss rx_frontend
xbias wake vbn vdd vss bias
xctle fe_p fe_n ctle_p ctle_n wake vbn vdd vss ctle
* The gear timer holds track low while preset is high, and track_force is low, so the
* pump's track pin sits on track_force here.
xcp up0 dn0 up1 dn1 cp_gain0 cp_gain1 cp_gain2 cp_gain3 track_force preset vbn ctrl vdd vss
+ charge_pump
xlf ctrl dac preset vdd vss loop_filter
xdac centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7 dac vdd vss
+ centring_dac
cw_fe_p fe_p vss {0.15f*cap_scale*wire_scale}
cw_fe_n fe_n vss {0.15f*cap_scale*wire_scale}
cw_ctle_p ctle_p vss {0.15f*cap_scale*wire_scale}
cw_ctle_n ctle_n vss {0.15f*cap_scale*wire_scale}
cw_vbn vbn vss {0.15f*cap_scale*wire_scale}
cw_ctrl ctrl vss {0.15f*cap_scale*wire_scale}
cw_dac dac vss {0.15f*cap_scale*wire_scale}
.ends rx_static

vsupply vdd 0 {vdd}
vidle up0 0 0

xtx emfp emfn txp txn bench_tx
* the line's DC state from the idle operating point (zero in that operating point's own run)
xchannel txp txn rxp rxn channel ch_ip={idle_ip} ch_in={idle_in} ch_vp={idle_vp} ch_vn={idle_vn}
xrx rxp rxn vdd 0 wake preset track_force gear_at0 gear_at1 gear_at2 cal_short
+ centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7
+ cp_gain0 cp_gain1 cp_gain2 cp_gain3 up0 up0 up0 up0 rx_static

.control
op
print all
quit
.endc
.end
