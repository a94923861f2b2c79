StrongARM slicer: offset after the logic's trim search, one mismatch draw
* Run from a corner folder holding header.spice and cells.spice (strongarm.sp copied in).
* scripts/offset.py writes one draw's delvtrand lines below the mismatch label; without
* them the slicer is matched. Offsets are the value of inn - inp at which q flips. The
* search runs on the logic's threshold code x, sent to the slicer as trim 127 - x, so the
* offset falls as x rises. We print the untrimmed offset (trim 0), the code x the search
* ends on and the offsets from x to the data slicers' code, which hold both roles' codes.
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

* The held q couples back into the latch, about 1 mV of threshold at ss, and a plain op
* lands q on either side at random. Every transient starts with q and qb at mid-rail,
* halfway between the two histories, as in the characterisation.
.ic v(q)={vdd/2} v(qb)={vdd/2}
.nodeset v(q)={vdd/2} v(qb)={vdd/2}

.control
op
let tmp = v(vdd)
set vddval = $&tmp
destroy all
setplot const
let vddv = $vddval
let failures = 0

* The data slicers' codes are x plus the sequencer's squelch, which the draw's lines
* below set again from the sequencer.
let window = 4

* mismatch of the draw

* Stage 0 bisects the untrimmed offset, 1 is the search at zero input, 2 bisects the
* offsets at x to x + window - 1 and 3 is the end. One decision a pass.
let stage = 0
let n = 0
let steps = 10
let lo = -0.2
let hi = 0.2
let untrimmed = 0
let code = 0
let sarbit = 7
let x = 0
let count = 0
let k = 0
let low = 0
let high = 0
let wide = 0
let offsets = vector(window)

while stage < 3
  let now = stage
  let xc = 127
  let probe = (lo + hi)/2
  if now = 1
    let xc = code + 2^sarbit
    let probe = 0
  end
  if now = 2
    let xc = x + k
  end

  * trim 127 - x as a two's complement byte onto t0..t7
  let u = 127 - xc
  if u < 0
    let u = u + 256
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
  alter vdp dc = 0.45 - probe/2
  alter vdn dc = 0.45 + probe/2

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

  * q high means the offset lies above the probe
  if now <> 1
    if qv > vddv/2
      let lo = probe
    else
      let hi = probe
    end
    let n = n + 1
  end

  * untrimmed offset done, start the search
  if now = 0 and n = steps
    let untrimmed = (lo + hi)/2
    let stage = 1
  end

  * search, bit 7 down to bit 0
  if now = 1
    if qv > vddv/2
      let code = xc
    end
    let sarbit = sarbit - 1
    if sarbit < 0
      let x = code
      let count = 256 - x
      if count > window
        let count = window
      end
      let low = 0
      let high = 0.0128
      let steps = 7
      let wide = 0
      * a search that ends at 0 or 255 leaves x to both roles, measured alone
      if x = 0 or x = 255
        let count = 1
        let low = -0.2048
        let high = 0.2048
        let steps = 12
        let wide = 1
      end
      let lo = low
      let hi = high
      let n = 0
      let k = 0
      let stage = 2
    end
  end

  * x is bracketed over (0, 12.8 mV], x + 1 over [-12.8 mV, 0] and each later code over
  * the 12.8 mV below the one before, 0.1 mV in 7 steps. The DAC's upper carries step by
  * up to 20 mV, so a result at a bracket's far end (or at its near end, a step back) is
  * bisected again over 204.8 mV.
  if now = 2 and n = steps
    let value = (lo + hi)/2
    let n = 0
    let again = 0
    if wide = 0
      if k = 0 and value > high - 0.0002
        let again = 1
        let lo = 0
        let hi = 0.2048
      end
      if k > 0 and value < low + 0.0002
        let again = 1
        let lo = high - 0.2048
        let hi = high
      end
      if k > 1 and value > high - 0.0002
        let again = 1
        let lo = high
        let hi = high + 0.2048
      end
    end
    if again = 1
      let wide = 1
      let steps = 11
    else
      let offsets[k] = value
      let k = k + 1
      let high = value
      if k = 1
        let high = 0
      end
      let low = high - 0.0128
      let lo = low
      let hi = high
      let steps = 7
      let wide = 0
      if k = count
        let stage = 3
      end
    end
  end
end

* Results
let value = 1000*untrimmed
echo "untrimmed_mv = $&value"
echo "code = $&x"
let k = 0
while k < count
  let xc = x + k
  let value = 1000*offsets[k]
  echo "offset_mv_at_$&xc = $&value"
  let k = k + 1
end
echo "sim_failures = $&failures"
.endc
.end
