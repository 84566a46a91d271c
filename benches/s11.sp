* s11: input match of lna_analog at trim codes 0, 16 and 31
.include $ROOT/spice/lna_analog.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}
* code pins, static as the controller's buffers hold them after done
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vos3 os3 0 {vdd}
Vos2 os2 0 0
Vos1 os1 0 0
Vos0 os0 0 0
Vden den 0 0
Vclmp clmp 0 0
Vrst rst 0 0
Vcclk cclk 0 0
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xdut vdd 0 rfin outp outn iref en c4 c3 c2 c1 c0 os3 os2 os2 os2 os1 os0 den clmp rst cclk cmpo lna_analog
Cloadp outp 0 200f
Cloadn outn 0 200f
Ccmpo cmpo 0 3f

.control
set wr_singlescale
set wr_vecnames
op
let hi = v(vdd)
let lo = 0*v(vdd)
* set each code in turn
foreach code 0 16 31
  setplot op1
  if $code = 0
    alter vc4 dc = lo
    alter vc3 dc = lo
    alter vc2 dc = lo
    alter vc1 dc = lo
    alter vc0 dc = lo
  end
  if $code = 16
    alter vc4 dc = hi
  end
  if $code = 31
    alter vc3 dc = hi
    alter vc2 dc = hi
    alter vc1 dc = hi
    alter vc0 dc = hi
  end
  op
  ac lin 42 0.4e9 2.45e9
  wrdata s11_c$code v(rfin) v(xdut.x) v(outp) v(outn)
end
.endc
.end
