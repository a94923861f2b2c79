* Bench transmitter: 50 ohm per side behind the EMF, 150 fF pad on each output
* Off-die parts, so these R and C take no res_scale or cap_scale.
.subckt bench_tx emfp emfn padp padn
Rsrc_p emfp padp 50
Rsrc_n emfn padn 50
Cpad_p padp 0 150f
Cpad_n padn 0 150f
.ends bench_tx
