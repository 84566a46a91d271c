* Known two-output network for the rf tests (ideal controlled sources stand for amplifiers):
* source EMF ac 1 through 50 ohm into rfin, loaded by 100 ohm || 1 pF:
*   S11 = (Zin - 50)/(Zin + 50), Zin = 100/(1 + j 2 pi f 100 ohm 1 pF)
* outp = 3 v(rfin) through a 1 k / 159.155 fF low-pass (1 GHz), outn = -v(rfin):
*   v(outp,outn)/v(rfin) = 3/(1 + j f/1 GHz) + 1
V1 src 0 dc 0 ac 1
Rs src rfin 50
Rl rfin 0 100
Cl rfin 0 1p
E1 ap 0 rfin 0 3
R1 ap outp 1k
C1 outp 0 159.155f
E2 outn 0 rfin 0 -1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 57 0.2e9 3.0e9
wrdata ports_ac.txt v(rfin) v(outp) v(outn)
.endc
.end
