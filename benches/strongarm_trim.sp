StrongARM slicer: decision threshold against trim code, found by bisection
* Run from a corner folder holding header.spice and cells.spice (strongarm.sp copied in).
* thr_<code>_mv is the value of inn - inp at which q flips, so a positive code gives a
* positive threshold. Each bisection step is one transient with a single decision.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Iref vdd vbn {20u/res_scale}
* The bias block's mirror has a finite output resistance, and Newton starts vbn at its
* diode voltage. Without both, an early iterate with the diode off (at -40 C it conducts
* nothing) throws vbn to 1e26 V, and about one operating point in a hundred fails
* ("timestep too small", trouble with node vbn).
Rref vdd vbn 1meg
.nodeset v(vbn)=0.33
Nref vbn vbn 0 0 nmos_lvt l=20n nfin=4

* Clock through two kit inverters, first rising edge at 60 ps
Vck ck0 0 pulse(0 {vdd} 30p 20p 20p 105p 250p)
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

Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
X1 inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd 0 strongarm
Cq q 0 2f
Cqb qb 0 2f

.control
op
let tmp = v(vdd)
set vddval = $&tmp
destroy all
setplot const
let vddv = $vddval
let failures = 0

let codes = vector(7)
let codes[0] = -128
let codes[1] = -64
let codes[2] = -1
let codes[3] = 0
let codes[4] = 1
let codes[5] = 64
let codes[6] = 127
let thr = vector(7)

let ci = 0
while ci < 7
  let code = codes[ci]

  * two's complement bits onto t0..t7
  let u = code
  if code < 0
    let u = code + 256
  end
  let b = 0
  while b < 8
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*vddv
    if b = 0
      alter vt0 dc = level
    end
    if b = 1
      alter vt1 dc = level
    end
    if b = 2
      alter vt2 dc = level
    end
    if b = 3
      alter vt3 dc = level
    end
    if b = 4
      alter vt4 dc = level
    end
    if b = 5
      alter vt5 dc = level
    end
    if b = 6
      alter vt6 dc = level
    end
    if b = 7
      alter vt7 dc = level
    end
    let b = b + 1
  end

  * bisection on inp - inn over +-450 mV, 13 steps (0.11 mV)
  let lo = -0.45
  let hi = 0.45
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    alter vdp dc = 0.45 + mid/2
    alter vdn dc = 0.45 - mid/2
    set qval = -1
    set tend = 0
    tran 1p 230p
    let last = length(time) - 1
    let tmp = v(q)[last]
    set qval = $&tmp
    let tmp = time[last]
    set tend = $&tmp
    destroy all
    setplot const
    let qv = $qval
    let te = $tend
    if te < 229e-12
      let failures = failures + 1
    end
    if qv > vddv/2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let thr[ci] = -500*(lo + hi)
  let ci = ci + 1
end

* Results
let value = thr[0]
echo "thr_m128_mv = $&value"
let value = thr[1]
echo "thr_m64_mv = $&value"
let value = thr[2]
echo "thr_m1_mv = $&value"
let value = thr[3]
echo "thr_0_mv = $&value"
let value = thr[4]
echo "thr_p1_mv = $&value"
let value = thr[5]
echo "thr_p64_mv = $&value"
let value = thr[6]
echo "thr_p127_mv = $&value"
let value = (thr[4] - thr[2])/2
echo "lsb_near_zero_mv = $&value"
let value = (thr[6] - thr[0])/255
echo "lsb_average_mv = $&value"
echo "sim_failures = $&failures"
.endc
.end
