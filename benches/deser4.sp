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
* Edges land 38 to 63 ps after the slicer clock at tt, which covers 40 to 60 ps at every corner.
Vsrc_d0 src_d0 0 pwl(0 {vdd}
+ 887.0p {vdd} 902.0p 0 1149.0p 0 1164.0p {vdd} 1411.0p {vdd} 1426.0p 0 1893.0p 0 1908.0p {vdd}
+ 2405.0p {vdd} 2420.0p 0 3161.0p 0 3176.0p {vdd} 3387.0p {vdd} 3402.0p 0 3655.0p 0 3670.0p {vdd}
+ 3899.0p {vdd} 3914.0p 0 4143.0p 0 4158.0p {vdd} 4661.0p {vdd} 4676.0p 0 5887.0p 0 5902.0p {vdd}
+ 6137.0p {vdd} 6152.0p 0 6399.0p 0 6414.0p {vdd} 7411.0p {vdd} 7426.0p 0 8143.0p 0 8158.0p {vdd}
+ 8905.0p {vdd} 8920.0p 0 9161.0p 0 9176.0p {vdd} 9637.0p {vdd} 9652.0p 0 9905.0p 0 9920.0p {vdd}
+ 10399.0p {vdd} 10414.0p 0 10893.0p 0 10908.0p {vdd} 11161.0p {vdd} 11176.0p 0)

Vsrc_e90 src_e90 0 pwl(0 {vdd}
+ 949.5p {vdd} 964.5p 0 1199.5p 0 1214.5p {vdd} 1711.5p {vdd} 1726.5p 0 1973.5p 0 1988.5p {vdd}
+ 2455.5p {vdd} 2470.5p 0 2967.5p 0 2982.5p {vdd} 3223.5p {vdd} 3238.5p 0 3699.5p 0 3714.5p {vdd}
+ 3967.5p {vdd} 3982.5p 0 4211.5p 0 4226.5p {vdd} 4455.5p {vdd} 4470.5p 0 4973.5p 0 4988.5p {vdd}
+ 5199.5p {vdd} 5214.5p 0 6199.5p 0 6214.5p {vdd} 6461.5p {vdd} 6476.5p 0 6973.5p 0 6988.5p {vdd}
+ 7705.5p {vdd} 7720.5p 0 8217.5p 0 8232.5p {vdd} 8473.5p {vdd} 8488.5p 0 8699.5p 0 8714.5p {vdd}
+ 9217.5p {vdd} 9232.5p 0 9461.5p 0 9476.5p {vdd} 9705.5p {vdd} 9720.5p 0 10473.5p 0 10488.5p {vdd}
+ 10699.5p {vdd} 10714.5p 0)

Vsrc_d180 src_d180 0 pwl(0 {vdd}
+ 512.0p {vdd} 527.0p 0 774.0p 0 789.0p {vdd} 1286.0p {vdd} 1301.0p 0 1518.0p 0 1533.0p {vdd}
+ 1780.0p {vdd} 1795.0p 0 2536.0p 0 2551.0p {vdd} 2762.0p {vdd} 2777.0p 0 3530.0p 0 3545.0p {vdd}
+ 4024.0p {vdd} 4039.0p 0 4518.0p 0 4533.0p {vdd} 5036.0p {vdd} 5051.0p 0 5262.0p 0 5277.0p {vdd}
+ 5512.0p {vdd} 5527.0p 0 5774.0p 0 5789.0p {vdd} 6036.0p {vdd} 6051.0p 0 6268.0p 0 6283.0p {vdd}
+ 6530.0p {vdd} 6545.0p 0 8286.0p 0 8301.0p {vdd} 9762.0p {vdd} 9777.0p 0 10030.0p 0 10045.0p {vdd}
+ 11274.0p {vdd} 11289.0p 0)

Vsrc_e270 src_e270 0 pwl(0 {vdd}
+ 1830.5p {vdd} 1845.5p 0 2098.5p 0 2113.5p {vdd} 3324.5p {vdd} 3339.5p 0 3824.5p 0 3839.5p {vdd}
+ 4836.5p {vdd} 4851.5p 0 5098.5p 0 5113.5p {vdd} 5330.5p {vdd} 5345.5p 0 5592.5p 0 5607.5p {vdd}
+ 6348.5p {vdd} 6363.5p 0 7324.5p 0 7339.5p {vdd} 7842.5p {vdd} 7857.5p 0 8086.5p 0 8101.5p {vdd}
+ 8830.5p {vdd} 8845.5p 0 9098.5p 0 9113.5p {vdd} 9324.5p {vdd} 9339.5p 0 9824.5p 0 9839.5p {vdd}
+ 10336.5p {vdd} 10351.5p 0 11098.5p 0 11113.5p {vdd} 11330.5p {vdd} 11345.5p 0)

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
Xdes_e90 e90 clk270 clk180 clk1g e90_q0 e90_q1 e90_q2 e90_q3 vdd 0 deser4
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
        let sent = {$name}[expected] gt vmid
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
