Channel AC: bench transmitter and 25 mm channel into the receive pad and termination
.include header.spice
.include cells.spice

* 2 V differential AC, so v(rxp,rxn) reads S21 = 2*Vrx/Vemf directly
Vemfp emfp 0 dc 0.45 ac 1
Vemfn emfn 0 dc 0.45 ac 1 180
Xtx emfp emfn padp padn bench_tx
Xchannel padp padn rxp rxn channel

* receive pad and termination
Cpad_p rxp 0 150f
Cpad_n rxn 0 150f
Rterm_p rxp vterm 50
Rterm_n rxn vterm 50
Vterm vterm 0 0.45

.control
ac lin 161 0 16g
let s21 = v(rxp)-v(rxn)
let s21_db = db(s21)
meas ac s21_dc_db find s21_db at=0
meas ac s21_1g_db find s21_db at=1g
meas ac s21_2g_db find s21_db at=2g
meas ac s21_4g_db find s21_db at=4g
meas ac s21_8g_db find s21_db at=8g
let s21_re = real(s21)
let s21_im = imag(s21)
set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt s21_re s21_im

* low band, where the lowest skin and dielectric branches act
ac dec 10 100k 100meg
let s21 = v(rxp)-v(rxn)
let s21_re = real(s21)
let s21_im = imag(s21)
wrdata channel_ac_low.txt s21_re s21_im
echo channel_ac_done
.endc
.end
