* Two tones of 20 mV peak at 10 and 11 MHz through the cubic out = 3 in - 10 in^3, for the
* two-tone test. Taken as the EMF of a 50-ohm source, each tone is -30 dBm available, and
* the cubic's input intercept is sqrt(4/3 * 3/10) = 0.632 V peak EMF, 0 dBm. IM3 falls at
* 9 and 12 MHz; 1 us holds a whole number of periods of all four. Written as transient data
* for the two-tone tests.
* The cube is written as a product: ngspice takes x^3 as |x|^3.
V1 a 0 dc 0 sin(0 20m 10e6)
V2 in a dc 0 sin(0 20m 11e6)
B1 out 0 v = 3*v(in) - 10*v(in)*v(in)*v(in)
R1 out 0 1k
* Converge tightly: at the default tolerances v(out) is off the cubic by up to 30 uV,
* half the IM3 product.
.options reltol=1e-9 vntol=1e-12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 3n 1u 0 3n
wrdata twotone_cubic.txt v(in) v(out)
.endc
.end
