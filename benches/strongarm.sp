StrongARM slicer: clock to Q, power at 4 GHz, clock pin charge
* Run from a corner folder holding header.spice and cells.spice (strongarm.sp copied in).
.include header.spice
.include cells.spice

.param vcm=0.45 vin=20m period=250p

* Supplies
* Each slicer gets its own supply source so its current can be read alone.
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Iref vdd vbn {20u/res_scale}
* The bias block's mirror has a finite output resistance, and Newton starts vbn at its
* diode voltage. Without both, an early iterate with the diode off (at -40 C it conducts
* nothing) throws vbn to 1e26 V, and about one operating point in a hundred fails
* ("timestep too small", trouble with node vbn).
Rref vdd vbn 1meg
.nodeset v(vbn)=0.33
Nref vbn vbn 0 0 nmos_lvt l=20n nfin=4

* Clock driver
* Two kit inverters give a real 20 ps edge at 4 GHz. The 2 fF wire load of the macro
* sits before the pin sensors, so the sensors read the pin alone.
Vck ck0 0 pulse(0 {vdd} 100p 20p 20p 105p {period})
Ndrv1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=2
Ndrv1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2
Ndrv2p clk ck1 vdd vdd pmos_lvt l=20n nfin=4
Ndrv2n clk ck1 0 0 nmos_lvt l=20n nfin=4
Cw_clk clk 0 {2f*cap_scale*wire_scale}
Vsense_clk clk clk1 0
Vsense_clk2 clk clk2 0

* Data
* +-20 mV alternating every clock, changing in the middle of the reset phase, through the
* 350 ohm CTLE output resistance.
Vdp dp 0 pwl(0 {vcm+vin/2} 290p {vcm+vin/2} 310p {vcm-vin/2} 540p {vcm-vin/2} 560p {vcm+vin/2}
+ 790p {vcm+vin/2} 810p {vcm-vin/2} 1040p {vcm-vin/2} 1060p {vcm+vin/2} 1290p {vcm+vin/2}
+ 1310p {vcm-vin/2} 1540p {vcm-vin/2} 1560p {vcm+vin/2} 1790p {vcm+vin/2} 1810p {vcm-vin/2}
+ 2040p {vcm-vin/2} 2060p {vcm+vin/2} 2290p {vcm+vin/2} 2310p {vcm-vin/2})
Vdn dn 0 pwl(0 {vcm-vin/2} 290p {vcm-vin/2} 310p {vcm+vin/2} 540p {vcm+vin/2} 560p {vcm-vin/2}
+ 790p {vcm-vin/2} 810p {vcm+vin/2} 1040p {vcm+vin/2} 1060p {vcm-vin/2} 1290p {vcm-vin/2}
+ 1310p {vcm+vin/2} 1540p {vcm+vin/2} 1560p {vcm-vin/2} 1790p {vcm-vin/2} 1810p {vcm+vin/2}
+ 2040p {vcm+vin/2} 2060p {vcm-vin/2} 2290p {vcm-vin/2} 2310p {vcm+vin/2})
Rdp dp inp1 350
Rdn dn inn1 350
Rdp2 dp inp2 350
Rdn2 dn inn2 350

* Trim codes
Vzero zero 0 0
Vone one 0 {vdd}

* Slicer under test, code 0
X1 inp1 inn1 clk1 q1 qb1 zero zero zero zero zero zero zero zero vbn vdd1 0 strongarm
Cq1 q1 0 2f
Cqb1 qb1 0 2f

* Same data at code -128, the largest trim current
X2 inp2 inn2 clk2 q2 qb2 zero zero zero zero zero zero zero one vbn vdd2 0 strongarm
Cq2 q2 0 2f
Cqb2 qb2 0 2f

.tran 1p 2350p

* Clock edge at the pin
.meas tran clk_rise_ps trig v(clk1) val={0.2*vdd} rise=3 targ v(clk1) val={0.8*vdd} rise=3
.meas tran clk_fall_ps trig v(clk1) val={0.8*vdd} fall=3 targ v(clk1) val={0.2*vdd} fall=3

* Clock to Q at +-20 mV, clock edges 3 to 6 (the first two let the latch settle)
.meas tran t3 when v(clk1)={vdd/2} rise=3
.meas tran t4 when v(clk1)={vdd/2} rise=4
.meas tran t5 when v(clk1)={vdd/2} rise=5
.meas tran t6 when v(clk1)={vdd/2} rise=6
.meas tran q_rise when v(q1)={vdd/2} rise=1 td=600p
.meas tran qb_fall when v(qb1)={vdd/2} fall=1 td=600p
.meas tran q_fall when v(q1)={vdd/2} fall=1 td=850p
.meas tran qb_rise when v(qb1)={vdd/2} rise=1 td=850p
.meas tran q_rise2 when v(q1)={vdd/2} rise=1 td=1100p
.meas tran q_fall2 when v(q1)={vdd/2} fall=1 td=1350p
.meas tran tcq_q_rise_ps param='(q_rise-t3)*1e12'
.meas tran tcq_qb_fall_ps param='(qb_fall-t3)*1e12'
.meas tran tcq_q_fall_ps param='(q_fall-t4)*1e12'
.meas tran tcq_qb_rise_ps param='(qb_rise-t4)*1e12'
.meas tran tcq_q_rise2_ps param='(q_rise2-t5)*1e12'
.meas tran tcq_q_fall2_ps param='(q_fall2-t6)*1e12'
.meas tran tcq_worst_ps param='max(max(tcq_q_rise_ps,tcq_qb_fall_ps),max(tcq_q_fall_ps,tcq_qb_rise_ps))'

* q must hold through the reset phase that follows a decision. At code -128 the slicer
* decides 0 every cycle, so qb must stay high throughout.
.meas tran q_hold_min_v min v(q1) from=720p to=880p
.meas tran qb_hold_min_m128_v min v(qb2) from=350p to=2350p

* Power over eight clock periods of alternating data
.meas tran i_code0 avg i(Vdd1) from=350p to=2350p
.meas tran i_code_m128 avg i(Vdd2) from=350p to=2350p
.meas tran power_uw param='-i_code0*vdd*1e6'
.meas tran power_code_m128_uw param='-i_code_m128*vdd*1e6'

* Clock pin charge over one rising edge, from the middle of the low phase to the middle of
* the high phase
.meas tran q_clk integ i(Vsense_clk) from=1060p to=1190p
.meas tran cclk_ff param='q_clk/vdd*1e15'

.end
