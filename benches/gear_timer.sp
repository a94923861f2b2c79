Narvo gear_timer testbench: the gear timer on the macro's clocks and data slicers, preamble at eight start phases

.include header.spice
.include cells.spice
.option klu

* First preamble edge at the slicer inputs, preset release, track_force rise
.param t_first=1.1n t_release=0.6n t_force=100n
* Line: preamble present (pre=1), or a static level of +1, -1 or 0 (pre=0)
.param pre=1 level=0
* 150 mVppd at the slicers
.param half=37.5m
.param hi={half*(pre + (1-pre)*level)} lo={half*((1-pre)*level - pre)}
* brk=1 doubles a bit: UI 7 of the preamble stays high, so UI 6 to 8 read as one level
.param brk=0
.param blo={lo + brk*(hi-lo)}
* default gear code
.param gear0=1 gear1=0 gear2=0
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

* A deserialiser as its pins load the slicer and the clocks: the 1-fin data inverter and the
* 2-fin first stages of its three local clock buffers, each with its 2 fF of wire. The shift
* registers behind them took most of the run time and load nothing the timer sees.
.subckt bench_deser_pins din sample_clk shift_clk cap_clk vdd vss
Ndin_p din_bar din vdd vdd pmos_lvt l=20n nfin=1
Ndin_n din_bar din vss vss nmos_lvt l=20n nfin=1
Nsample_p sample_bar sample_clk vdd vdd pmos_lvt l=20n nfin=2
Nsample_n sample_bar sample_clk vss vss nmos_lvt l=20n nfin=2
Nshift_p shift_bar shift_clk vdd vdd pmos_lvt l=20n nfin=2
Nshift_n shift_bar shift_clk vss vss nmos_lvt l=20n nfin=2
Ncapture_p capture_bar cap_clk vdd vdd pmos_lvt l=20n nfin=2
Ncapture_n capture_bar cap_clk vss vss nmos_lvt l=20n nfin=2
Cdin_bar din_bar vss {0.5f*cap_scale}
Csample_bar sample_bar vss {2f*cap_scale*wire_scale}
Cshift_bar shift_bar vss {2f*cap_scale*wire_scale}
Ccapture_bar capture_bar vss {2f*cap_scale*wire_scale}
.ends bench_deser_pins

* a logic output driving a pin of the macro, inverting
.subckt bench_logic_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Croute y vss {1f*cap_scale}
.ends bench_logic_driver

* the charge pump's track switch
.subckt bench_track_pin track vss
Nsel vss track vss vss nmos_lvt l=20n nfin=4
.ends bench_track_pin

* Supplies
* The gear timer alone sits on vgear, so its current is its power.
Vgear vgear 0 {vdd}
Vbench vbench 0 {vdd}
Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake {1k*res_scale}

* Ring stand-in
* As in the deserialiser bench: 4 GHz trapezoids of the ring's swing behind about a ring stage's
* output resistance. s1p rises through half swing at 100 ps, each stage an eighth of a period later.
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
Xload_clk1g clk_1g vbench 0 bench_logic_input

* Line
* One differential signal for all four slicers, as the CTLE drives them, behind its output
* resistance. A static 0 until the first preamble edge, which crosses zero at t_first, then the
* 32-UI 1010 preamble and 16 UI of PRBS7, with 25-ps edges. With brk=1 the
* preamble's UI 7 stays high.
Vcm vcm 0 0.5
Vpos pos vcm pwl(
+ 0p {lo} 25p {hi} 125p {hi} 150p {lo} 250p {lo} 275p {hi} 375p {hi} 400p {lo}
+ 500p {lo} 525p {hi} 625p {hi} 650p {lo} 750p {lo} 775p {hi} 875p {hi} 900p {blo}
+ 1000p {blo} 1025p {hi} 1125p {hi} 1150p {lo} 1250p {lo} 1275p {hi} 1375p {hi} 1400p {lo}
+ 1500p {lo} 1525p {hi} 1625p {hi} 1650p {lo} 1750p {lo} 1775p {hi} 1875p {hi} 1900p {lo}
+ 2000p {lo} 2025p {hi} 2125p {hi} 2150p {lo} 2250p {lo} 2275p {hi} 2375p {hi} 2400p {lo}
+ 2500p {lo} 2525p {hi} 2625p {hi} 2650p {lo} 2750p {lo} 2775p {hi} 2875p {hi} 2900p {lo}
+ 3000p {lo} 3025p {hi} 3125p {hi} 3150p {lo} 3250p {lo} 3275p {hi} 3375p {hi} 3400p {lo}
+ 3500p {lo} 3525p {hi} 3625p {hi} 3650p {lo} 3750p {lo} 3775p {hi} 3875p {hi} 3900p {lo}
+ 4750p {lo} 4775p {hi} 4875p {hi} 4900p {lo} 5500p {lo} 5525p {hi} 5750p {hi} 5775p {lo}
+ 7012.5p {lo}
+ ) td={t_first-12.5p}
Vneg vcm neg pwl(
+ 0p {lo} 25p {hi} 125p {hi} 150p {lo} 250p {lo} 275p {hi} 375p {hi} 400p {lo}
+ 500p {lo} 525p {hi} 625p {hi} 650p {lo} 750p {lo} 775p {hi} 875p {hi} 900p {blo}
+ 1000p {blo} 1025p {hi} 1125p {hi} 1150p {lo} 1250p {lo} 1275p {hi} 1375p {hi} 1400p {lo}
+ 1500p {lo} 1525p {hi} 1625p {hi} 1650p {lo} 1750p {lo} 1775p {hi} 1875p {hi} 1900p {lo}
+ 2000p {lo} 2025p {hi} 2125p {hi} 2150p {lo} 2250p {lo} 2275p {hi} 2375p {hi} 2400p {lo}
+ 2500p {lo} 2525p {hi} 2625p {hi} 2650p {lo} 2750p {lo} 2775p {hi} 2875p {hi} 2900p {lo}
+ 3000p {lo} 3025p {hi} 3125p {hi} 3150p {lo} 3250p {lo} 3275p {hi} 3375p {hi} 3400p {lo}
+ 3500p {lo} 3525p {hi} 3625p {hi} 3650p {lo} 3750p {lo} 3775p {hi} 3875p {hi} 3900p {lo}
+ 4750p {lo} 4775p {hi} 4875p {hi} 4900p {lo} 5500p {lo} 5525p {hi} 5750p {hi} 5775p {lo}
+ 7012.5p {lo}
+ ) td={t_first-12.5p}
Rpos pos inp {500*res_scale}
Rneg neg inn {500*res_scale}
Cw_inp inp 0 {0.15f*cap_scale*wire_scale}
Cw_inn inn 0 {0.15f*cap_scale*wire_scale}

* Slicers, phase detector and deserialisers, as in rx_samplers, trims at code 0
Xbias wake vbn vbench 0 bias
Xd0 inp inn clk0 d0 d0b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xe90 inp inn clk90 e90 e90b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xd180 inp inn clk180 d180 d180b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xe270 inp inn clk270 e270 e270b 0 0 0 0 0 0 0 0 vbn vbench 0 strongarm
Xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vbench 0 alexander_pd
Xdes_d0 d0 clk270 clk180 clk_1g vbench 0 bench_deser_pins
Xdes_d180 d180 clk0 clk180 clk_1g vbench 0 bench_deser_pins
Xdes_e90 e90 clk270 clk180 clk_1g vbench 0 bench_deser_pins
Xdes_e270 e270 clk180 clk180 clk_1g vbench 0 bench_deser_pins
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
Xload_up0 up0 vbench 0 bench_logic_input
Xload_dn0 dn0 vbench 0 bench_logic_input
Xload_up1 up1 vbench 0 bench_logic_input
Xload_dn1 dn1 vbench 0 bench_logic_input

* Logic pins
* preset and track_force come from logic drivers, so their sources are inverted.
Vpreset preset_src 0 pwl(0 0 {t_release} 0 {t_release+20p} {vdd})
Vforce force_src 0 pwl(0 {vdd} {t_force} {vdd} {t_force+20p} 0)
Vgear0 gear0_src 0 {vdd*(1-gear0)}
Vgear1 gear1_src 0 {vdd*(1-gear1)}
Vgear2 gear2_src 0 {vdd*(1-gear2)}
Rpreset preset_src preset_in {1k*res_scale}
Rforce force_src force_in {1k*res_scale}
Rgear0 gear0_src gear0_in {1k*res_scale}
Rgear1 gear1_src gear1_in {1k*res_scale}
Rgear2 gear2_src gear2_in {1k*res_scale}
Xdrive_preset preset_in preset vbench 0 bench_logic_driver
Xdrive_force force_in track_force vbench 0 bench_logic_driver
Xdrive_gear0 gear0_in gear_at0 vbench 0 bench_logic_driver
Xdrive_gear1 gear1_in gear_at1 vbench 0 bench_logic_driver
Xdrive_gear2 gear2_in gear_at2 vbench 0 bench_logic_driver

* Gear timer on clk0, loaded by the charge pump's track switch
Xgear d0 d180 clk0 preset track_force gear_at0 gear_at1 gear_at2 track vgear 0 gear_timer
Xtrack_pin track 0 bench_track_pin
Cw_track track 0 {0.15f*cap_scale*wire_scale}
Cw_preset preset 0 {0.15f*cap_scale*wire_scale}
Cw_track_force track_force 0 {0.15f*cap_scale*wire_scale}

.control
set noaskquit
set wr_singlescale
save inp inn clk0 clk180 d0 d180 track track_force preset xgear.run vgear vgear#branch

* Start phases
* Eight first-edge times over one half-rate period. Phase 0 runs on through the preamble and the
* payload for the timer's power.
foreach phase 0 1 2 3 4 5 6 7
  let first = 1.1n + $phase*31.25p
  alterparam t_first = $&first
  alterparam pre = 1
  alterparam level = 0
  alterparam t_release = 0.6n
  alterparam t_force = 100n
  reset
  if $phase = 0
    let stop = 6.2n
    tran 1p 6.2n 0 2p uic
  else
    let stop = 3.1n
    tran 1p 3.1n 0 2p uic
  end
  let vsupply = vecmax(v(vgear))
  let vmid = vsupply/2
  let line = v(inp) - v(inn)
  meas tran edge_$phase when line=0 rise=1 from=1n
  meas tran rise_$phase when v(track)=$&vmid rise=1 from=$&first
  let track_ui = (rise_$phase - edge_$phase)/125p
  echo "track_ui_$phase = $&track_ui"
  let after = rise_$phase + 50p
  meas tran held_$phase min v(track) from=$&after to=$&stop
  let held = held_$phase gt vmid
  echo "track_held_$phase = $&held"
  wrdata waves_$phase line clk180 d0 d180 track clk0
  if $phase = 0
    * preamble and payload, 40 UI from the first edge
    let window_end = edge_0 + 5n
    meas tran gear_current avg i(vgear) from=$&edge_0 to=$&window_end
    let power_uw = -gear_current*vsupply*1e6
    echo "power_uw = $&power_uw"
  end
end

* Static line at 1, then track_force; static line at 0; line idle at zero differential
* No start may come within 40 UI of preset falling.
foreach case 1 2 3
  if $case = 1
    set name = one
    alterparam level = 1
    alterparam t_force = 5.65n
  end
  if $case = 2
    set name = zero
    alterparam level = -1
    alterparam t_force = 100n
  end
  if $case = 3
    set name = idle
    alterparam level = 0
    alterparam t_force = 100n
  end
  alterparam pre = 0
  alterparam t_release = 0.6n
  alterparam t_first = 1.1n
  reset
  if $case = 1
    tran 1p 5.8n 0 2p uic
  else
    tran 1p 5.65n 0 2p uic
  end
  let vsupply = vecmax(v(vgear))
  let vmid = vsupply/2
  meas tran run_max_$name max v(xgear.run) from=0.62n to=5.62n
  meas tran track_max_$name max v(track) from=0.62n to=5.62n
  let quiet = (run_max_$name lt vmid)*(track_max_$name lt vmid)
  echo "no_start_$name = $&quiet"
  if $case = 1
    meas tran force_edge when v(track_force)=$&vmid rise=1
    meas tran force_track when v(track)=$&vmid rise=1 from=5.6n
    let force_ps = (force_track - force_edge)*1e12
    echo "track_force_delay_ps = $&force_ps"
  end
end

* A preamble with one doubled bit at gear code 3, and the same preamble whole. The equal pair
* comes between the start and track, so it clears run, run rises again on the next two
* differing pairs, and track comes that much later.
alterparam pre = 1
alterparam level = 0
alterparam t_first = 1.1n
alterparam t_release = 0.6n
alterparam t_force = 100n
alterparam gear0 = 1
alterparam gear1 = 1
foreach broken 0 1
  alterparam brk = $broken
  reset
  tran 1p 6n 0 2p uic
  let vsupply = vecmax(v(vgear))
  let vmid = vsupply/2
  let line = v(inp) - v(inn)
  meas tran edge_brk when line=0 rise=1 from=1n
  meas tran track_brk when v(track)=$&vmid rise=1 from=1.1n
  let track_ui = (track_brk - edge_brk)/125p
  echo "break_track_ui_$broken = $&track_ui"
  meas tran run_first when v(xgear.run)=$&vmid rise=1 from=0.62n
  let dip_from = run_first + 50p
  meas tran run_dip min v(xgear.run) from=$&dip_from to=$&track_brk
  let cleared = run_dip lt vmid
  echo "break_run_cleared_$broken = $&cleared"
  wrdata waves_break$broken line clk180 d0 d180 track clk0 xgear.run
end
alterparam brk = 0
alterparam gear0 = 1
alterparam gear1 = 0

* Preamble while preset is high, preset falling 16 UI into it
alterparam pre = 1
alterparam level = 0
alterparam t_first = 1.1n
alterparam t_release = 3.1n
alterparam t_force = 100n
reset
tran 1p 5n 0 2p uic
let vsupply = vecmax(v(vgear))
let vmid = vsupply/2
meas tran release when v(preset)=$&vmid fall=1
meas tran run_max_preset max v(xgear.run) from=1.1n to=$&release
meas tran track_max_preset max v(track) from=1.1n to=$&release
let quiet = (run_max_preset lt vmid)*(track_max_preset lt vmid)
echo "no_start_preset = $&quiet"
meas tran rise_preset when v(track)=$&vmid rise=1 from=$&release
let release_ui = (rise_preset - release)/125p
echo "track_after_release_ui = $&release_ui"
quit
.endc

.end
