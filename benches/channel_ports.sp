Channel ports: 25 mm channel from via to via between 50-ohm ports, no pads
.include header.spice
.include cells.spice

* 2 V differential AC behind 50 ohm a side, so v(outp,outn) reads S21 directly
Vsrcp srcp 0 dc 0.45 ac 1
Vsrcn srcn 0 dc 0.45 ac 1 180
Rsrc_p srcp inp 50
Rsrc_n srcn inn 50
Xchannel inp inn outp outn channel
Rterm_p outp vterm 50
Rterm_n outn vterm 50
Vterm vterm 0 0.45

.control
ac lin 161 0 16g
let s21 = v(outp)-v(outn)
let s21_db = db(s21)
meas ac channel_dc_db find s21_db at=0
meas ac channel_4g_db find s21_db at=4g
let s21_re = real(s21)
let s21_im = imag(s21)
set wr_singlescale
set wr_vecnames
wrdata channel_ports.txt s21_re s21_im
echo channel_ports_done
.endc
.end
