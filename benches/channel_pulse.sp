Channel pulse: one 125 ps UI through the bench transmitter and 25 mm channel
.include header.spice
.include cells.spice

* EMF steps from 0 to 1 and back (0.9 V differential), 25 ps edges, 0.45 V common mode
Vemfp emfp 0 pwl(0 0.225 100p 0.225 125p 0.675 225p 0.675 250p 0.225)
Vemfn emfn 0 pwl(0 0.675 100p 0.675 125p 0.225 225p 0.225 250p 0.675)
Xtx emfp emfn padp padn bench_tx
Xchannel padp padn rxp rxn channel

* receive pad and termination
Cpad_p rxp 0 150f
Cpad_n rxn 0 150f
Rterm_p rxp vterm 50
Rterm_n rxn vterm 50
Vterm vterm 0 0.45

.control
tran 0.25p 6n 0 0.25p
let rx = v(rxp)-v(rxn)
meas tran rx_base find rx at=50p
meas tran rx_top max rx from=100p to=2n
let pulse_peak_mv = 1000*(rx_top-rx_base)
print pulse_peak_mv
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt rx
echo channel_pulse_done
.endc
.end
