* Channel: 25 mm differential stripline on the organic package, via at each end
* Off-die parts, so no R or C here takes res_scale or cap_scale.

* Line per mm, odd mode (50 ohm, Dk 3.5)
.param ch_length=25
.param ch_l=312.0p
.param ch_c=124.8f
.param ch_rdc=0.068
.param ch_tan_d=0.015

* Skin resistance per mm at 1 GHz, rising as sqrt(f), fitted to 8.0 dB at 4 GHz between
* 50-ohm ports from via to via. With both 150 fF pads the lane sees 8.3 dB.
* It is roughly ten times that of a smooth copper line with this DC resistance
* (about 15 um by 17 um), so treat it as an effective value.
.param ch_skin=2.129

* Ladder structure
.param ch_sections=12
.param ch_scale=10
.param ch_skin_branches=8
.param ch_skin_f1=2meg
.param ch_skin_ratio=4
.param ch_diel_branches=4
.param ch_diel_f1=100meg
.param ch_diel_ratio=10

* Via, one side
.param ch_via_l=0.2n
.param ch_via_c=100f

* Derived values
.param ch_pi=3.141592654
.param ch_z0={sqrt(ch_l/ch_c)}
.param ch_seg={ch_length/ch_sections}
.param ch_td={ch_length*sqrt(ch_l*ch_c)}
.param ch_td_rest={ch_td*(1-1/ch_scale)/ch_sections}
.param ch_skin_a={ch_skin*ch_seg*log(ch_skin_ratio)*sqrt(2)/ch_pi/sqrt(1e9)}
.param ch_diel_cb={ch_c*ch_seg*ch_tan_d*2*log(ch_diel_ratio)/ch_pi}

* Differential pair
.subckt channel inp inn outp outn ch_ip=0 ch_in=0 ch_vp=0 ch_vn=0
* ch_ip and ch_in are each side's DC current from inp or inn toward the far end, ch_vp and
* ch_vn each side's voltage at the input via, from an operating point of the idle line. They
* set every inductor's current and every T line's state, which count only in a transient
* from zero state (uic); without them such a run starts the line at rest and it creeps
* toward its DC level for some 100 ns, as the slowest skin branch's L/R is 80 ns.
Xp inp outp channel_line ch_i0={ch_ip} ch_va={ch_vp}
Xn inn outn channel_line ch_i0={ch_in} ch_va={ch_vn}
.ends channel

* One side. Each ladder section carries the loss of ch_seg of line but only
* 1/ch_scale of its L and C, and a lossless T line after it carries the rest
* of the delay. We interleave the T lines rather than put one T line behind
* the ladder, because a short ladder carrying the whole series R acts as a
* lumped resistor. Against the distributed line with the same R, L, G and C,
* one T line behind 12 sections loses 2.1 dB too little at 8 GHz and 4.2 dB
* too little at 12 GHz, while the interleaved ladder is within 0.4 dB.
.subckt channel_line a b ch_i0=0 ch_va=0

* input via
Cvia_a1 a 0 {ch_via_c/2}
Lvia_a a v1 {ch_via_l} ic={ch_i0}
Cvia_a2 v1 0 {ch_via_c/2}

* ladder with the delay interleaved; at DC each T line sits at the input via's voltage less
* the DC drop of the sections before it, with the side's current through it
Xs1 v1 s1 channel_section ch_i0={ch_i0}
T1 s1 0 t1 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-1*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-1*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs2 t1 s2 channel_section ch_i0={ch_i0}
T2 s2 0 t2 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-2*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-2*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs3 t2 s3 channel_section ch_i0={ch_i0}
T3 s3 0 t3 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-3*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-3*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs4 t3 s4 channel_section ch_i0={ch_i0}
T4 s4 0 t4 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-4*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-4*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs5 t4 s5 channel_section ch_i0={ch_i0}
T5 s5 0 t5 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-5*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-5*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs6 t5 s6 channel_section ch_i0={ch_i0}
T6 s6 0 t6 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-6*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-6*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs7 t6 s7 channel_section ch_i0={ch_i0}
T7 s7 0 t7 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-7*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-7*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs8 t7 s8 channel_section ch_i0={ch_i0}
T8 s8 0 t8 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-8*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-8*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs9 t8 s9 channel_section ch_i0={ch_i0}
T9 s9 0 t9 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-9*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-9*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs10 t9 s10 channel_section ch_i0={ch_i0}
T10 s10 0 t10 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-10*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-10*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs11 t10 s11 channel_section ch_i0={ch_i0}
T11 s11 0 t11 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-11*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-11*ch_i0*ch_rdc*ch_seg},{-ch_i0}
Xs12 t11 s12 channel_section ch_i0={ch_i0}
T12 s12 0 v2 0 z0={ch_z0} td={ch_td_rest} rel=10
+ ic={ch_va-12*ch_i0*ch_rdc*ch_seg},{ch_i0},{ch_va-12*ch_i0*ch_rdc*ch_seg},{-ch_i0}

* output via
Cvia_b1 v2 0 {ch_via_c/2}
Lvia_b v2 b {ch_via_l} ic={ch_i0}
Cvia_b2 b 0 {ch_via_c/2}
.ends channel_line

* One ladder section: series R, skin branches and L, then shunt C and
* dielectric branches. Equal-ratio R||L corners give R = ch_skin*sqrt(f)
* from a few MHz to about 30 GHz, and equal series R-C branches give a
* constant tan delta from about 0.1 to 100 GHz.
.subckt channel_section a b ch_i0=0
Rdc a k0 {ch_rdc*ch_seg}

* skin
Rskin1 k0 k1 {ch_skin_a*sqrt(ch_skin_f1)}
Lskin1 k0 k1 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1))} ic={ch_i0}
Rskin2 k1 k2 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio)}
Lskin2 k1 k2 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio))} ic={ch_i0}
Rskin3 k2 k3 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**2)}
Lskin3 k2 k3 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**2))} ic={ch_i0}
Rskin4 k3 k4 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**3)}
Lskin4 k3 k4 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**3))} ic={ch_i0}
Rskin5 k4 k5 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**4)}
Lskin5 k4 k5 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**4))} ic={ch_i0}
Rskin6 k5 k6 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**5)}
Lskin6 k5 k6 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**5))} ic={ch_i0}
Rskin7 k6 k7 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**6)}
Lskin7 k6 k7 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**6))} ic={ch_i0}
Rskin8 k7 k8 {ch_skin_a*sqrt(ch_skin_f1*ch_skin_ratio**7)}
Lskin8 k7 k8 {ch_skin_a/(2*ch_pi*sqrt(ch_skin_f1*ch_skin_ratio**7))} ic={ch_i0}

Lline k8 b {ch_l*ch_seg/ch_scale} ic={ch_i0}

* Two branch capacitances come off the shunt C, so the line is 50 ohm near
* 4 GHz, where about two branches still act as capacitors.
Cline b 0 {ch_c*ch_seg/ch_scale-2*ch_diel_cb}

* dielectric
Rdiel1 b d1 {1/(2*ch_pi*ch_diel_f1*ch_diel_cb)}
Cdiel1 d1 0 {ch_diel_cb}
Rdiel2 b d2 {1/(2*ch_pi*ch_diel_f1*ch_diel_ratio*ch_diel_cb)}
Cdiel2 d2 0 {ch_diel_cb}
Rdiel3 b d3 {1/(2*ch_pi*ch_diel_f1*ch_diel_ratio**2*ch_diel_cb)}
Cdiel3 d3 0 {ch_diel_cb}
Rdiel4 b d4 {1/(2*ch_pi*ch_diel_f1*ch_diel_ratio**3*ch_diel_cb)}
Cdiel4 d4 0 {ch_diel_cb}
.ends channel_section
