Centring DAC and loop filter preset testbench
.include header.spice
.include cells.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhigh code_high 0 {vdd}
rhigh code_high hi 1k
rlow lo vss 1k

* Preset
* preset rises at 1 ns through an inverter of the kit with a 20 ps edge. C1 is
* released 50 mV above or below the DAC output by .ic, and the error is read
* 200 ns after preset rises.
vpreset_in preset_in vss pwl(0 {vdd} 990p {vdd} 1010p 0)
Npreset_p preset preset_in vdd vdd pmos_lvt l=20n nfin=2
Npreset_n preset preset_in vss vss nmos_lvt l=20n nfin=2
Cw_preset preset vss {0.15f*cap_scale*wire_scale}

* Code 0, 128 and 255, each started high and low
xdac_low_up lo lo lo lo lo lo lo lo dac_low_up vdd vss centring_dac
xdac_low_dn lo lo lo lo lo lo lo lo dac_low_dn vdd vss centring_dac
xdac_mid_up lo lo lo lo lo lo lo hi dac_mid_up vdd vss centring_dac
xdac_mid_dn lo lo lo lo lo lo lo hi dac_mid_dn vdd vss centring_dac
xdac_high_up hi hi hi hi hi hi hi hi dac_high_up vdd vss centring_dac
xdac_high_dn hi hi hi hi hi hi hi hi dac_high_dn vdd vss centring_dac
xlf_low_up ctrl_low_up dac_low_up preset vdd vss loop_filter
xlf_low_dn ctrl_low_dn dac_low_dn preset vdd vss loop_filter
xlf_mid_up ctrl_mid_up dac_mid_up preset vdd vss loop_filter
xlf_mid_dn ctrl_mid_dn dac_mid_dn preset vdd vss loop_filter
xlf_high_up ctrl_high_up dac_high_up preset vdd vss loop_filter
xlf_high_dn ctrl_high_dn dac_high_dn preset vdd vss loop_filter

* VCO input and wire loads on ctrl and dac
* With preset low, C1 and ctrl have no DC path, and the operating point fails
* at ff. 1 Gohm from each ctrl gives them one and moves C1 by microvolts in 200 ns.
Cvco_low_up ctrl_low_up vss {10f*cap_scale}
Cvco_low_dn ctrl_low_dn vss {10f*cap_scale}
Cvco_mid_up ctrl_mid_up vss {10f*cap_scale}
Cvco_mid_dn ctrl_mid_dn vss {10f*cap_scale}
Cvco_high_up ctrl_high_up vss {10f*cap_scale}
Cvco_high_dn ctrl_high_dn vss {10f*cap_scale}
Rdc_low_up ctrl_low_up vss 1G
Rdc_low_dn ctrl_low_dn vss 1G
Rdc_mid_up ctrl_mid_up vss 1G
Rdc_mid_dn ctrl_mid_dn vss 1G
Rdc_high_up ctrl_high_up vss 1G
Rdc_high_dn ctrl_high_dn vss 1G
Cw_ctrl_low_up ctrl_low_up vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_low_dn ctrl_low_dn vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_mid_up ctrl_mid_up vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_mid_dn ctrl_mid_dn vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_high_up ctrl_high_up vss {0.15f*cap_scale*wire_scale}
Cw_ctrl_high_dn ctrl_high_dn vss {0.15f*cap_scale*wire_scale}
Cw_dac_low_up dac_low_up vss {0.15f*cap_scale*wire_scale}
Cw_dac_low_dn dac_low_dn vss {0.15f*cap_scale*wire_scale}
Cw_dac_mid_up dac_mid_up vss {0.15f*cap_scale*wire_scale}
Cw_dac_mid_dn dac_mid_dn vss {0.15f*cap_scale*wire_scale}
Cw_dac_high_up dac_high_up vss {0.15f*cap_scale*wire_scale}
Cw_dac_high_dn dac_high_dn vss {0.15f*cap_scale*wire_scale}

* Start values, overwritten from the operating point below
.param v_low=0.2 v_mid=0.375 v_high=0.55
.ic v(xlf_low_up.plate)={v_low+0.05} v(xlf_low_dn.plate)={v_low-0.05}
.ic v(xlf_mid_up.plate)={v_mid+0.05} v(xlf_mid_dn.plate)={v_mid-0.05}
.ic v(xlf_high_up.plate)={v_high+0.05} v(xlf_high_dn.plate)={v_high-0.05}

.control
* DAC outputs with preset low
op
let dac_low = v(dac_low_up)
let dac_mid = v(dac_mid_up)
let dac_high = v(dac_high_up)
print dac_low dac_mid dac_high
set dac_low = "$&dac_low"
set dac_mid = "$&dac_mid"
set dac_high = "$&dac_high"
alterparam v_low = $dac_low
alterparam v_mid = $dac_mid
alterparam v_high = $dac_high
reset
tran 0.2n 202n
meas tran start_low_up find v(xlf_low_up.plate) at=1n
meas tran start_low_dn find v(xlf_low_dn.plate) at=1n
meas tran plate_low_up find v(xlf_low_up.plate) at=201n
meas tran plate_low_dn find v(xlf_low_dn.plate) at=201n
meas tran plate_mid_up find v(xlf_mid_up.plate) at=201n
meas tran plate_mid_dn find v(xlf_mid_dn.plate) at=201n
meas tran plate_high_up find v(xlf_high_up.plate) at=201n
meas tran plate_high_dn find v(xlf_high_dn.plate) at=201n
let error_low_up = plate_low_up - $dac_low
let error_low_dn = plate_low_dn - $dac_low
let error_mid_up = plate_mid_up - $dac_mid
let error_mid_dn = plate_mid_dn - $dac_mid
let error_high_up = plate_high_up - $dac_high
let error_high_dn = plate_high_dn - $dac_high
print error_low_up error_low_dn error_mid_up error_mid_dn error_high_up error_high_dn
.endc
.end
