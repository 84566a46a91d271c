* core gain at mid-scale trim

* Supply, reference and controls after calibration
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Voff off 0 0

* Source and amplifier
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xin   rfin x gcs vbcs 0 lna_input
Xcore vdd 0 x gcs vbcg vcascg vcascs outp outn lna_core
Xbias vdd 0 iref en vbcg vcascg vcascs vbcs pb vdb bias_mirror
Xdac  vdd 0 pb c4 c3 c2 c1 c0 vbcs trim_dac
* detectors off, both offset trims at mid code
Xdetp vdd 0 outp holdp vdb iref off off off vdd 0 0 0 0 0 vdd pkdet
Xdetn vdd 0 outn holdn vdb iref off off off vdd 0 0 0 0 0 0 pkdet
Xcmp  vdd 0 holdp holdn off cmpo strongarm
Cloadp outp 0 200f
Cloadn outn 0 200f
Ccmpo cmpo 0 3f

.control
op
ac lin 42 0.4e9 2.45e9
let gain_db = db((v(outp) - v(outn)) / v(rfin))
let gain_min_db = vecmin(gain_db)
echo "gain_min_db = $&gain_min_db"
.endc
.end
