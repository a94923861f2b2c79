Narvo slicer characterisation: threshold at one trim code, or trim current at every code
* Run from a folder holding header.spice, cells.spice and stimulus.spice. The stimulus sets
* .csparam mode, code, last, centre, span, steps and supply, and .param q_start. Mode 0
* bisects the value of inn - inp at which q flips at trim code `code` over centre +- span
* (so a positive code gives a positive threshold), one decision a transient. Mode 1 prints
* the slicer's ground current with clk low at codes `code` to `last`, where the trim
* current flows through the reset devices. Mode 2 times q and qb from the first clock edge
* with 20 mV in.
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

Vdd vdd 0 {vdd}
Iref vdd vbn {20u/res_scale}
* The bias block's mirror has a finite output resistance, and Newton starts vbn at its
* diode voltage. Without both, an early iterate with the diode off (at -40 C it conducts
* nothing) throws vbn to 1e26 V, and about one operating point in a hundred fails
* ("timestep too small", trouble with node vbn).
Rref vdd vbn 1meg
.nodeset v(vbn)=0.33
Nref vbn vbn 0 0 nmos_lvt l=20n nfin=4

* Clock through two kit inverters, first rising edge near 30 ps
Vck ck0 0 pulse(0 {vdd} 5p 20p 20p 105p 250p)
Ndrv1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=2
Ndrv1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2
Ndrv2p clk ck1 vdd vdd pmos_lvt l=20n nfin=3
Ndrv2n clk ck1 0 0 nmos_lvt l=20n nfin=3
Cw_clk clk 0 {2f*cap_scale*wire_scale}

* Static differential input through the CTLE output resistance
Vdp dp 0 dc 0.45
Vdn dn 0 dc 0.45
Rdp dp inp 350
Rdn dn inn 350

* Trim code as one voltage, cut into two's complement bits on t0..t7
Vcode code 0 dc 0
.func unsigned(x) {x + 256*(x < -0.5 ? 1 : 0)}
.func codebit(x, b) {floor(unsigned(x)/2^b + 1e-3) - 2*floor(unsigned(x)/2^(b + 1) + 1e-3)}
Bt0 t0 0 v = {vdd}*codebit(v(code), 0)
Bt1 t1 0 v = {vdd}*codebit(v(code), 1)
Bt2 t2 0 v = {vdd}*codebit(v(code), 2)
Bt3 t3 0 v = {vdd}*codebit(v(code), 3)
Bt4 t4 0 v = {vdd}*codebit(v(code), 4)
Bt5 t5 0 v = {vdd}*codebit(v(code), 5)
Bt6 t6 0 v = {vdd}*codebit(v(code), 6)
Bt7 t7 0 v = {vdd}*codebit(v(code), 7)

* The slicer's own ground, whose current with clk low is the trim current plus a fixed bias
Vground ground 0 0
X1 inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd ground strongarm
Cq q 0 2f
Cqb qb 0 2f

* The held state of q and qb couples back into the latch through the output drivers, about
* 1 mV of threshold at tt. Bisections start from q and qb both at mid-rail, halfway between
* the two histories (q_start = vdd/2), and mode 2 starts from q low (q_start = 0). Mode 1
* needs the nodeset too: from the metastable point some operating points at ff converge
* in neither gmin nor source stepping.
.ic v(q)={q_start} v(qb)={vdd-q_start}
.nodeset v(q)={q_start} v(qb)={vdd-q_start}

.control
let failures = 0

* Every operating point of this kit needs gmin stepping, and a DC sweep over the code
* needs it at every point as well, so each code gets an op of its own. noopiter skips
* the plain Newton attempt that always fails first. Each op is the start of a 2 ps
* transient, so that the .ic above holds q and qb: a plain op can land the output keeper
* on its metastable point, where the slvt drivers leak about 12 uA at ss and the current
* steps back by that much between codes.
* A few operating points find no solution at one corner or another, and a shunt on every
* node with more iterations cures them while it breaks others, so the script runs a deck
* again with shunt = 1 when it fails. 1 Tohm carries under 1 pA against microamps of trim
* current.
if shunt = 1
  option itl1=500 rshunt=1e12
end

if mode = 1
  option noopiter
  let c = code
  while c <= last
    alter vcode dc = c
    tran 1p 2p
    let current = i(vground)[0]
    echo "i(vground) = $&current"
    destroy all
    setplot const
    let c = c + 1
  end
end

if mode = 0
  alter vcode dc = code
  let lo = -centre - span
  let hi = -centre + span
  let k = 0
  while k < steps
    let mid = (lo + hi)/2
    alter vdp dc = 0.45 + mid/2
    alter vdn dc = 0.45 - mid/2

    * a transient that fails must count, not reuse the last decision
    set qval = 0
    set tend = 0
    tran 1p 120p 0 1p
    let final = length(time) - 1
    let tmp = v(q)[final]
    set qval = $&tmp
    let tmp = time[final]
    set tend = $&tmp
    destroy all
    setplot const
    let qv = $qval
    let te = $tend
    if te < 119.9e-12
      let failures = failures + 1
    end
    if qv > supply/2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let value = -(lo + hi)/2
  echo "threshold_v = $&value"
  let value = (hi - lo)/2
  echo "resolution_v = $&value"
end

if mode = 2
  alter vcode dc = code
  alter vdp dc = 0.46
  alter vdn dc = 0.44
  let half = supply/2
  tran 1p 120p 0 1p
  meas tran clk_edge when v(clk)=$&half rise=1
  meas tran q_edge when v(q)=$&half rise=1
  meas tran qb_edge when v(qb)=$&half fall=1
  let value = q_edge - clk_edge
  echo "clk_to_q_rise_s = $&value"
  let value = qb_edge - clk_edge
  echo "clk_to_qb_fall_s = $&value"
end

echo "sim_failures = $&failures"
echo char_slicer_done
quit
.endc
.end
