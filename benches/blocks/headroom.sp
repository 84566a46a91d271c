* headroom: Vds - Vdsat of the signal-path devices at trim codes 0, 16 and 31
.include $ROOT/spice/lna_analog.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}
Vc4 c4 0 0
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
Vs src 0 dc 0
Rs src rfin 50
Xdut vdd 0 rfin outp outn iref en c4 c3 c2 c1 c0 os3 os2 os2 os2 os1 os0 den clmp rst cclk cmpo lna_analog
Cloadp outp 0 200f
Cloadn outn 0 200f
Ccmpo cmpo 0 3f

.control
op
let hi = v(vdd)
set least = 10

* set each code in turn
foreach code 0 16 31
  setplot op1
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
  let hr_cg = @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
  let hr_cgc = @m.xdut.xcore.xmcgc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmcgc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let hr_cs = @m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
  let hr_csc = @m.xdut.xcore.xmcsc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmcsc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let i_cg = 1e3*@m.xdut.xcore.xmcg.msky130_fd_pr__nfet_01v8[id]
  let i_cs = 1e3*@m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8[id]
  let v_x = v(xdut.x)
  let v_outp = v(outp)
  let v_outn = v(outn)
  echo "headroom_cg_c$code = $&hr_cg"
  echo "headroom_cgc_c$code = $&hr_cgc"
  echo "headroom_cs_c$code = $&hr_cs"
  echo "headroom_csc_c$code = $&hr_csc"
  echo "i_cg_ma_c$code = $&i_cg"
  echo "i_cs_ma_c$code = $&i_cs"
  echo "v_x_c$code = $&v_x"
  echo "v_outp_c$code = $&v_outp"
  echo "v_outn_c$code = $&v_outn"
  if hr_cg < $least
    set least = $&hr_cg
  end
  if hr_cgc < $least
    set least = $&hr_cgc
  end
  if hr_cs < $least
    set least = $&hr_cs
  end
  if hr_csc < $least
    set least = $&hr_csc
  end
end
echo "headroom_min = $least"
.endc
.end
