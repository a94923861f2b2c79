* Behavioural stand-ins for the leaf blocks, for bringing up the lane bench only

.model standin_switch sw vt=0.35 vh=0.01 ron=50 roff=1e12
.model standin_switch_low sw vt=0.35 vh=0.01 ron=1e12 roff=50

* Master-slave flip-flop, rising edge
.subckt standin_dff d clk q vdd vss
smaster d master clk vss standin_switch_low
cmaster master vss 2f
bmaster_out master_out vss v=v(vdd)*u(v(master)-v(vdd)/2)
sslave master_out slave clk vss standin_switch
cslave slave vss 2f
bq q vss v=v(vdd)*u(v(slave)-v(vdd)/2)
.ends standin_dff

.subckt rx_frontend rxp rxn outp outn cal_short vdd vss
vterm vterm vss 0.45
rtp rxp vterm 50
rtn rxn vterm 50
cpadp rxp vss 150f
cpadn rxn vss 150f
rsp rxp outp 10
rsn rxn outn 10
.ends rx_frontend

.subckt bias wake vbn vdd vss
bvbn vbn vss v=0.3*u(v(wake)-v(vdd)/2)
.ends bias

* Peaking: DC gain 0.55, about 8 dB more at 4 GHz
.subckt ctle inp inn outp outn wake vbn vdd vss
bdiff diff vss v=v(inp)-v(inn)
chigh diff high 100f
rhigh high vss 500
bsum sum vss v=0.55*v(diff)+1.3*v(high)
rpole sum pole 1k
cpole pole vss 13f
boutp outp vss v=0.5+v(pole)/2
boutn outn vss v=0.5-v(pole)/2
.ends ctle

.subckt strongarm inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd vss
btrim trim vss v=1.8m*(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5)+64*v(t6)-128*v(t7))/v(vdd)
bdecide decide vss v=v(vdd)*u(v(inp)-v(inn)+v(trim))
xflop decide clk q vdd vss standin_dff
bqb qb vss v=v(vdd)-v(q)
.ends strongarm

.subckt alexander_pd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd vss
bup0 up0 vss v=v(vdd)*abs(u(v(d0)-v(vdd)/2)-u(v(e90)-v(vdd)/2))
bdn0 dn0 vss v=v(vdd)*abs(u(v(e90)-v(vdd)/2)-u(v(d180)-v(vdd)/2))
bup1 up1 vss v=v(vdd)*abs(u(v(d180)-v(vdd)/2)-u(v(e270)-v(vdd)/2))
bdn1 dn1 vss v=v(vdd)*abs(u(v(e270)-v(vdd)/2)-u(v(d0)-v(vdd)/2))
.ends alexander_pd

.subckt charge_pump up0 dn0 up1 dn1 g0 g1 g2 g3 track preset vbn ctrl vdd vss
bicp icp vss v=(30u+2u*(v(g0)+2*v(g1)+4*v(g2)+8*v(g3))/v(vdd))*(1-0.5*u(v(track)-v(vdd)/2))*(1-u(v(preset)-v(vdd)/2))
bpump vss ctrl i=v(icp)/2*(u(v(up0)-v(vdd)/2)-u(v(dn0)-v(vdd)/2)+u(v(up1)-v(vdd)/2)-u(v(dn1)-v(vdd)/2))
.ends charge_pump

.subckt loop_filter ctrl dac preset vdd vss
r1 ctrl plate {1.2k*res_scale}
c1 plate vss {16p*cap_scale}
cctrl ctrl vss 20f
spreset dac plate preset vss standin_switch
.ends loop_filter

.subckt centring_dac c0 c1 c2 c3 c4 c5 c6 c7 out vdd vss
bout out vss v=0.2+0.35/255*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)+64*v(c6)+128*v(c7))/v(vdd)
.ends centring_dac

* Phase in cycles integrates the frequency; the stage outputs are 45 degrees apart and start
* 22.5 degrees off a crossing, so no output sits at mid-rail in the operating point
.subckt vco ctrl b0 b1 b2 b3 wake s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
bfreq vss phase i=u(v(wake)-v(vdd)/2)*(3.6e9+0.05e9*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/v(vdd)+2e9*(v(ctrl)-0.375))*1e-12
cphase phase vss 1p
rphase phase vss 1e12
bs1p s1p vss v=v(vdd)/2*(1+tanh(8*sin(6.2831853*v(phase)+0.3926991)))
bs1n s1n vss v=v(vdd)-v(s1p)
bs2p s2p vss v=v(vdd)/2*(1+tanh(8*sin(6.2831853*v(phase)-0.3926991)))
bs2n s2n vss v=v(vdd)-v(s2p)
bs3p s3p vss v=v(vdd)/2*(1+tanh(8*sin(6.2831853*v(phase)-1.1780972)))
bs3n s3n vss v=v(vdd)-v(s3p)
bs4p s4p vss v=v(vdd)/2*(1+tanh(8*sin(6.2831853*v(phase)-1.9634954)))
bs4n s4n vss v=v(vdd)-v(s4p)
.ends vco

.subckt clock_buffer inp inn outp outn vdd vss
boutp outp vss v=v(vdd)*u(v(inp)-v(inn))
boutn outn vss v=v(vdd)-v(outp)
.ends clock_buffer

.subckt divider clk clk2g clk2gb clk1g clk1gb clk_count wake vdd vss
xhalf clk2gb clk clk2g vdd vss standin_dff
bhalfb clk2gb vss v=v(vdd)-v(clk2g)
xquarter clk1gb clk2g clk1g vdd vss standin_dff
bquarterb clk1gb vss v=v(vdd)-v(clk1g)
xeighth eighthb clk1g eighth vdd vss standin_dff
beighthb eighthb vss v=v(vdd)-v(eighth)
xsixteenth countb eighth clk_count vdd vss standin_dff
bcountb countb vss v=v(vdd)-v(clk_count)
.ends divider

.subckt deser4 din sample_clk shift_clk cap_clk q0 q1 q2 q3 vdd vss
xsample din sample_clk sampled vdd vss standin_dff
xs3 sampled shift_clk s3 vdd vss standin_dff
xs2 s3 shift_clk s2 vdd vss standin_dff
xs1 s2 shift_clk s1 vdd vss standin_dff
xs0 s1 shift_clk s0 vdd vss standin_dff
xq0 s0 cap_clk q0 vdd vss standin_dff
xq1 s1 cap_clk q1 vdd vss standin_dff
xq2 s2 cap_clk q2 vdd vss standin_dff
xq3 s3 cap_clk q3 vdd vss standin_dff
.ends deser4
