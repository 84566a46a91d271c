* 50 ohm source resistor held at 290 K into a 50 ohm load at the circuit's 27 C:
* referred to the EMF, inoise^2 = 4k(290 K)50 + 4k(300.15 K)50, so F = 1 + 300.15/290.
* The source is held at 290 K by dtemp = 16.85 - 27: ngspice 45 gives a resistor with an
* instance temp=16.85 the noise of 290 K + tnom (317 K at tnom = 27 C), not 290 K.
V1 src 0 dc 0 ac 1
Rs src x 50 dtemp=-10.15
Rl x 0 50
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(x) V1 lin 2 1e8 2e8
setplot noise1
wrdata noise_match.txt inoise_spectrum
.endc
.end
