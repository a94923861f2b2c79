Narvo deser4 testbench: four 1:4 deserialisers on quadrature clocks

.include header.spice
.include cells.spice

.param t_div=35p

* Bench drivers
.subckt bench_clock_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
.ends bench_clock_driver

.subckt bench_latch_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends bench_latch_driver

.subckt bench_logic_input a vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Croute a vss {1f*cap_scale}
.ends bench_logic_input

* Supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Quadrature clocks and clk1g, inverted by the drivers
Vsrc_clk0 src_clk0 0 pulse({vdd} 0 90p 20p 20p 105p 250p)
Vsrc_clk90 src_clk90 0 pulse({vdd} 0 152.5p 20p 20p 105p 250p)
Vsrc_clk180 src_clk180 0 pulse({vdd} 0 215p 20p 20p 105p 250p)
Vsrc_clk270 src_clk270 0 pulse({vdd} 0 277.5p 20p 20p 105p 250p)
Vsrc_clk1g src_clk1g 0 pulse({vdd} 0 {90p+t_div} 20p 20p 480p 1n)
Xdrv_clk0 src_clk0 clk0 vbench 0 bench_clock_driver
Xdrv_clk90 src_clk90 clk90 vbench 0 bench_clock_driver
Xdrv_clk180 src_clk180 clk180 vbench 0 bench_clock_driver
Xdrv_clk270 src_clk270 clk270 vbench 0 bench_clock_driver
Xdrv_clk1g src_clk1g clk1g vbench 0 bench_clock_driver
Cw_clk0 clk0 0 {2f*cap_scale*wire_scale}
Cw_clk90 clk90 0 {2f*cap_scale*wire_scale}
Cw_clk180 clk180 0 {2f*cap_scale*wire_scale}
Cw_clk270 clk270 0 {2f*cap_scale*wire_scale}
Cw_clk1g clk1g 0 {2f*cap_scale*wire_scale}

* Slicer outputs, PRBS7 in sampling order
Vsrc_d0 src_d0 0 pwl(0 {vdd}
+ 889.0p {vdd} 904.0p 0 1149.0p 0 1164.0p {vdd} 1409.0p {vdd} 1424.0p 0 1894.0p 0 1909.0p {vdd}
+ 2404.0p {vdd} 2419.0p 0 3159.0p 0 3174.0p {vdd} 3389.0p {vdd} 3404.0p 0 3654.0p 0 3669.0p {vdd}
+ 3899.0p {vdd} 3914.0p 0 4144.0p 0 4159.0p {vdd} 4659.0p {vdd} 4674.0p 0 5889.0p 0 5904.0p {vdd}
+ 6139.0p {vdd} 6154.0p 0 6399.0p 0 6414.0p {vdd} 7409.0p {vdd} 7424.0p 0 8144.0p 0 8159.0p {vdd}
+ 8904.0p {vdd} 8919.0p 0 9159.0p 0 9174.0p {vdd} 9639.0p {vdd} 9654.0p 0 9904.0p 0 9919.0p {vdd}
+ 10399.0p {vdd} 10414.0p 0 10894.0p 0 10909.0p {vdd} 11159.0p {vdd} 11174.0p 0)

Vsrc_e90 src_e90 0 pwl(0 {vdd}
+ 951.5p {vdd} 966.5p 0 1201.5p 0 1216.5p {vdd} 1711.5p {vdd} 1726.5p 0 1971.5p 0 1986.5p {vdd}
+ 2456.5p {vdd} 2471.5p 0 2966.5p 0 2981.5p {vdd} 3221.5p {vdd} 3236.5p 0 3701.5p 0 3716.5p {vdd}
+ 3966.5p {vdd} 3981.5p 0 4211.5p 0 4226.5p {vdd} 4456.5p {vdd} 4471.5p 0 4971.5p 0 4986.5p {vdd}
+ 5201.5p {vdd} 5216.5p 0 6201.5p 0 6216.5p {vdd} 6461.5p {vdd} 6476.5p 0 6971.5p 0 6986.5p {vdd}
+ 7706.5p {vdd} 7721.5p 0 8216.5p 0 8231.5p {vdd} 8471.5p {vdd} 8486.5p 0 8701.5p 0 8716.5p {vdd}
+ 9216.5p {vdd} 9231.5p 0 9461.5p 0 9476.5p {vdd} 9706.5p {vdd} 9721.5p 0 10471.5p 0 10486.5p {vdd}
+ 10701.5p {vdd} 10716.5p 0)

Vsrc_d180 src_d180 0 pwl(0 {vdd}
+ 514.0p {vdd} 529.0p 0 774.0p 0 789.0p {vdd} 1284.0p {vdd} 1299.0p 0 1519.0p 0 1534.0p {vdd}
+ 1779.0p {vdd} 1794.0p 0 2534.0p 0 2549.0p {vdd} 2764.0p {vdd} 2779.0p 0 3529.0p 0 3544.0p {vdd}
+ 4024.0p {vdd} 4039.0p 0 4519.0p 0 4534.0p {vdd} 5034.0p {vdd} 5049.0p 0 5264.0p 0 5279.0p {vdd}
+ 5514.0p {vdd} 5529.0p 0 5774.0p 0 5789.0p {vdd} 6034.0p {vdd} 6049.0p 0 6269.0p 0 6284.0p {vdd}
+ 6529.0p {vdd} 6544.0p 0 8284.0p 0 8299.0p {vdd} 9764.0p {vdd} 9779.0p 0 10029.0p 0 10044.0p {vdd}
+ 11274.0p {vdd} 11289.0p 0)

Vsrc_e270 src_e270 0 pwl(0 {vdd}
+ 1831.5p {vdd} 1846.5p 0 2096.5p 0 2111.5p {vdd} 3326.5p {vdd} 3341.5p 0 3826.5p 0 3841.5p {vdd}
+ 4836.5p {vdd} 4851.5p 0 5096.5p 0 5111.5p {vdd} 5331.5p {vdd} 5346.5p 0 5591.5p 0 5606.5p {vdd}
+ 6346.5p {vdd} 6361.5p 0 7326.5p 0 7341.5p {vdd} 7841.5p {vdd} 7856.5p 0 8086.5p 0 8101.5p {vdd}
+ 8831.5p {vdd} 8846.5p 0 9096.5p 0 9111.5p {vdd} 9326.5p {vdd} 9341.5p 0 9826.5p 0 9841.5p {vdd}
+ 10336.5p {vdd} 10351.5p 0 11096.5p 0 11111.5p {vdd} 11331.5p {vdd} 11346.5p 0)

Xdrv_d0 src_d0 d0 vbench 0 bench_latch_driver
Xdrv_e90 src_e90 e90 vbench 0 bench_latch_driver
Xdrv_d180 src_d180 d180 vbench 0 bench_latch_driver
Xdrv_e270 src_e270 e270 vbench 0 bench_latch_driver
Cw_d0 d0 0 {0.15f*cap_scale*wire_scale}
Cw_e90 e90 0 {0.15f*cap_scale*wire_scale}
Cw_d180 d180 0 {0.15f*cap_scale*wire_scale}
Cw_e270 e270 0 {0.15f*cap_scale*wire_scale}

* Deserialisers, wired as in the macro
Xdes_d0 d0 clk270 clk180 clk1g d0_q0 d0_q1 d0_q2 d0_q3 vdd 0 deser4
Xdes_e90 e90 clk0 clk180 clk1g e90_q0 e90_q1 e90_q2 e90_q3 vdd 0 deser4
Xdes_d180 d180 clk0 clk180 clk1g d180_q0 d180_q1 d180_q2 d180_q3 vdd 0 deser4
Xdes_e270 e270 clk180 clk180 clk1g e270_q0 e270_q1 e270_q2 e270_q3 vdd 0 deser4

* One logic input and its route on every output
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
save clk0 clk1g d0 e90 d180 e270 d0_q0 d0_q1 d0_q2 d0_q3 e90_q0 e90_q1 e90_q2 e90_q3
+ d180_q0 d180_q1 d180_q2 d180_q3 e270_q0 e270_q1 e270_q2 e270_q3 vdd#branch

* Decision edge of q3 before the capturing clk0 edge, per instance
compose lead_time values 500p 437.5p 375p 562.5p
compose phase values 0 62.5p 125p 187.5p

let errors_all = 0
let settle_all = 0
let words_all = 0
let run = 0
foreach td 35 10 60
  let td_value = $td*1e-12
  alterparam t_div = $&td_value
  reset
  * The dynamic nodes have no DC solution, so the run starts from zero.
  tran 1p 11n 0 1p uic
  linearize

  let vsupply = vecmax(clk0)
  let vmid = vsupply/2
  meas tran t_clk0 when v(clk0)=$&vmid rise=1
  meas tran t_clk1g when v(clk1g)=$&vmid rise=1
  let tdiv_ps = (t_clk1g - t_clk0)*1e12
  let n = length(time)
  let cycle_time = time - t_clk1g - 1n*floor((time - t_clk1g)/1n)

  * Output check, sampled 500 ps after clk1g rises, words 2 to 10
  let errors = 0
  let words = 0
  let settle = 0
  let din_early = 1n
  let din_late = 0
  let index = 0
  foreach name d0 e90 d180 e270
    let before = {$name}[0,n-2] gt vmid
    let after = {$name}[1,n-1] gt vmid
    let crossing = before ne after
    let slot = time[1,n-1] - t_clk0 - phase[index]
    let slot = slot - 250p*floor(slot/250p)
    let din_early = min(din_early, vecmin(slot + 1n*(1 - crossing)))
    let din_late = max(din_late, vecmax(slot*crossing))
    foreach bit 0 1 2 3
      let out = {$name}_q{$bit}
      let moving = (out gt 0.2*vsupply)*(out lt 0.8*vsupply)*(time gt t_clk1g + 2n)
      let settle = max(settle, vecmax(moving*cycle_time))
      let word = 2
      while word < 11
        let sample = floor((t_clk1g + word*1n + 500p)/1p + 0.5)
        let decision = t_clk0 + word*1n - lead_time[index] - (3 - $bit)*250p
        let expected = floor((decision + 150p)/1p + 0.5)
        if ({$name}[expected] gt vmid) ne (out[sample] gt vmid)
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
  echo "tdiv_$td = $&tdiv_ps"
  echo "errors_tdiv$td = $&errors"
  echo "settle_ps_tdiv$td = $&settle_ps"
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
.endc

.end
