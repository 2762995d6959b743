check_chan3: S21, crosstalk and pulse response of the bench channel in a 40 ohm system
* The victim (line 2) is driven from a 40 ohm source at the near end; every other end is terminated in
* 40 ohm. With a 1 V source, S21 = 2 v(f2), NEXT = 2 v(n1), FEXT = 2 v(f1).
* .ac on a 50 MHz grid to 100 GHz (written for lofzq.channel, which turns it into a pulse response by
* FFT), then .tran of one 125 ps bit with 20 ps 20-80% edges through the same source.
.include bench/chan3.sp
Vs src 0 dc 0 ac 1 pwl(0 0 200p 0 233.3p 1 325p 1 358.3p 0)
Rs src n2 40
Rn1 n1 0 40
Rn3 n3 0 40
Rf1 f1 0 40
Rf2 f2 0 40
Rf3 f3 0 40
X1 n1 n2 n3 f1 f2 f3 0 0 chan3
.control
set wr_singlescale
set wr_vecnames
ac lin 2000 50meg 100g
let s21_re = real(2*v(f2))
let s21_im = imag(2*v(f2))
let s21db = db(2*v(f2))
let nextdb = db(2*v(n1))
let fextdb = db(2*v(f1))
let s11db = db(2*v(n2) - 1)
wrdata chan_ac.txt s21_re s21_im nextdb fextdb
meas ac chan_s21_4g_db find s21db at=4g
meas ac chan_next_4g_db find nextdb at=4g
meas ac chan_fext_4g_db find fextdb at=4g
meas ac chan_s11_max_db max s11db from=50meg to=8g
meas ac chan_next_max_db max nextdb from=50meg to=8g
meas ac chan_fext_max_db max fextdb from=50meg to=8g
echo "chan_s21_4g_db = $&chan_s21_4g_db"
echo "chan_next_4g_db = $&chan_next_4g_db"
echo "chan_fext_4g_db = $&chan_fext_4g_db"
echo "chan_s11_max_db = $&chan_s11_max_db"
echo "chan_next_max_db = $&chan_next_max_db"
echo "chan_fext_max_db = $&chan_fext_max_db"
tran 0.5p 3n 0 0.5p
wrdata chan_tran.txt v(src) v(f2) v(n1) v(f1)
echo "deck_done = 1"
.endc
.end
