StrongARM slicer: small-signal pin capacitance at 1 GHz in reset and in evaluation
* Run from a corner folder holding header.spice and cells.spice (strongarm.sp copied in).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Iref vdd vbnref {20u/res_scale}
Nref vbnref vbnref 0 0 nmos_lvt l=20n nfin=4

* Pins under test carry the AC drive one at a time
* inp is 50 mV above inn so the evaluation state is a settled decision.
Vinp inp 0 dc 0.5 ac 0
Vinn inn 0 dc 0.4
Vclk clk 0 dc 0 ac 0
Vvbn vbn vbnref dc 0 ac 0
Vzero zero 0 0
X1 inp inn clk q qb zero zero zero zero zero zero zero zero vbn vdd 0 strongarm
Cq q 0 2f
Cqb qb 0 2f

.control
op
let vv = v(vdd)
set vddval = $&vv
destroy all
setplot const
let w = 2*pi*1e9

* Reset (clk low)
alter vinp ac = 1
ac lin 1 1e9 1e9
let c = imag(-i(vinp))/w*1e15
echo "cin_inp_reset_ff = $&c"
destroy all
alter vinp ac = 0
alter vclk ac = 1
ac lin 1 1e9 1e9
let c = imag(-i(vclk))/w*1e15
echo "cclk_reset_ff = $&c"
destroy all
alter vclk ac = 0
alter vvbn ac = 1
ac lin 1 1e9 1e9
let c = imag(-i(vvbn))/w*1e15
echo "cvbn_ff = $&c"
destroy all
alter vvbn ac = 0

* Evaluation (clk high, decision settled)
alter vclk dc = $vddval
alter vinp ac = 1
ac lin 1 1e9 1e9
let c = imag(-i(vinp))/w*1e15
echo "cin_inp_eval_ff = $&c"
destroy all
alter vinp ac = 0
alter vclk ac = 1
ac lin 1 1e9 1e9
let c = imag(-i(vclk))/w*1e15
echo "cclk_eval_ff = $&c"
.endc
.end
