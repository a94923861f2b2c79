Centring DAC testbench
.include header.spice
.include cells.spice

* Supplies
* Each DAC has its own supply source so its power can be read alone.
vss vss 0 0
vhigh code_high 0 {vdd}
vdd_c0 vdd_c0 0 {vdd}
vdd_c1 vdd_c1 0 {vdd}
vdd_c127 vdd_c127 0 {vdd}
vdd_c128 vdd_c128 0 {vdd}
vdd_c254 vdd_c254 0 {vdd}
vdd_c255 vdd_c255 0 {vdd}
vdd_lf vdd_lf 0 {vdd}

* Code levels
rhigh code_high hi 1k
rlow lo vss 1k
rpreset code_high preset 1k

* DACs at six codes, each loading its own loop filter with preset high
xdac0 lo lo lo lo lo lo lo lo out0 vdd_c0 vss centring_dac
xdac1 hi lo lo lo lo lo lo lo out1 vdd_c1 vss centring_dac
xdac127 hi hi hi hi hi hi hi lo out127 vdd_c127 vss centring_dac
xdac128 lo lo lo lo lo lo lo hi out128 vdd_c128 vss centring_dac
xdac254 lo hi hi hi hi hi hi hi out254 vdd_c254 vss centring_dac
xdac255 hi hi hi hi hi hi hi hi out255 vdd_c255 vss centring_dac
xlf0 ctrl0 out0 preset vdd_lf vss loop_filter
xlf1 ctrl1 out1 preset vdd_lf vss loop_filter
xlf127 ctrl127 out127 preset vdd_lf vss loop_filter
xlf128 ctrl128 out128 preset vdd_lf vss loop_filter
xlf254 ctrl254 out254 preset vdd_lf vss loop_filter
xlf255 ctrl255 out255 preset vdd_lf vss loop_filter
Cw_out0 out0 vss {0.15f*cap_scale*wire_scale}
Cw_out1 out1 vss {0.15f*cap_scale*wire_scale}
Cw_out127 out127 vss {0.15f*cap_scale*wire_scale}
Cw_out128 out128 vss {0.15f*cap_scale*wire_scale}
Cw_out254 out254 vss {0.15f*cap_scale*wire_scale}
Cw_out255 out255 vss {0.15f*cap_scale*wire_scale}

.control
op
let out_code0 = v(out0)
let out_code1 = v(out1)
let out_code127 = v(out127)
let out_code128 = v(out128)
let out_code254 = v(out254)
let out_code255 = v(out255)
let lsb = (v(out255) - v(out0))/255
let step_0_1 = v(out1) - v(out0)
let step_127_128 = v(out128) - v(out127)
let step_254_255 = v(out255) - v(out254)
let power_code0 = -i(vdd_c0)*v(vdd_c0)
let power_code128 = -i(vdd_c128)*v(vdd_c128)
let power_code255 = -i(vdd_c255)*v(vdd_c255)
print out_code0 out_code1 out_code127 out_code128 out_code254 out_code255
print lsb step_0_1 step_127_128 step_254_255
print power_code0 power_code128 power_code255
.endc
.end
