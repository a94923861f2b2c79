StrongARM slicer: offset before and after trim with 15 mV threshold mismatch
* Run from a corner folder holding header.spice and cells.spice (strongarm.sp copied in).
* Every transistor of the slicer gets delvtrand from a fixed seed, 15 mV sigma. For each
* seed we find the untrimmed offset by bisection, run the 8-bit successive approximation
* that the calibration logic runs with the inputs shorted, and bisect again at the code it
* ends on. The alter list names every transistor of strongarm.sp and must follow it.
* Offsets are the value of inn - inp at which q flips.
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

* Input through the CTLE output resistance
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
let seeds = 8
let untrimmed = vector(seeds)
let codes = vector(seeds)
let residual = vector(seeds)

let seed = 0
while seed < seeds
  let seednumber = seed + 1
  setseed $&seednumber

  * mismatch
  let val = 0.015*sgauss(0)
  alter @n.x1.ntail[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nlatp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nlatn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nplp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.npln[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nrip[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nrin[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nrop[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nron[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsetp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsetn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nrstp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nrstn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nqup[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nqdn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nqbup[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nqbdn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nkeepqp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nkeepqn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nkeepbp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nkeepbn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nbiasref[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nbiasdiode[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nbiashi[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ndiodehi[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvp7[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.ninvn7[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsignp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsignn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nhalfp[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcp6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswp6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffp6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nhalfn[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nsrcn6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn0[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn1[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn2[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn3[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn4[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn5[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.nswn6[delvtrand] = val
  let val = 0.015*sgauss(0)
  alter @n.x1.noffn6[delvtrand] = val

  * 12 bisection steps at code 0, 8 approximation steps at 0 V, 10 bisection steps at the result
  let lo = -0.2
  let hi = 0.2
  let sar = 0
  let n = 0
  while n < 30
    let code = 0
    let mid = (lo + hi)/2
    if n > 11
      let weight = 2^(19 - n)
      let code = sar + weight - 128
      let mid = 0
    end
    if n = 20
      let lo = -0.03
      let hi = 0.03
    end
    if n > 19
      let code = sar - 128
      let mid = (lo + hi)/2
    end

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
    alter vdp dc = 0.45 + mid/2
    alter vdn dc = 0.45 - mid/2

    * a transient that fails must count, not reuse the last decision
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

    if n < 12
      if qv > vddv/2
        let hi = mid
      else
        let lo = mid
      end
    end
    if n = 11
      let untrimmed[seed] = -500*(lo + hi)
    end
    if n > 11
      if n < 20
        if qv < vddv/2
          let sar = sar + weight
        end
      end
    end
    if n > 19
      if qv > vddv/2
        let hi = mid
      else
        let lo = mid
      end
    end
    let n = n + 1
  end
  let codes[seed] = sar - 128
  let residual[seed] = -500*(lo + hi)
  let value = untrimmed[seed]
  echo "seed $&seednumber untrimmed_mv = $&value"
  let value = codes[seed]
  echo "seed $&seednumber code = $&value"
  let value = residual[seed]
  echo "seed $&seednumber residual_mv = $&value"
  let seed = seed + 1
end

* Results
let value = sqrt(mean(untrimmed^2))
echo "untrimmed_rms_mv = $&value"
let value = vecmax(abs(residual))
echo "residual_max_mv = $&value"
echo "sim_failures = $&failures"
.endc
.end
