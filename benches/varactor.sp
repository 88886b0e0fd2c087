TEKLO varactor bench

.include $ROOT/benches/teklo_fixture.sp

* strip nodes at vcc, driven differentially
Vsa sa 0 dc {vdd} ac 0.5
Vsb sb 0 dc {vdd} ac 0.5 180
Vtune vtune_src 0 0
Rtune vtune_src vtune 1k

* inversion connection, section 1 of the array, the other strip nodes held at vcc
Xinv sa vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ sb vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vtune 0 teklo_varactors
Vvcc vcc 0 {vdd}

* rejected accumulation connection, one finger of the same width, n-well on vtune
Vpa pa 0 dc {vdd} ac 0.5
Vpb pb 0 dc {vdd} ac 0.5 180
XPa vtune pa vtune vtune sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 rfmode=1
XPb vtune pb vtune vtune sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 rfmode=1

.control
set num_threads=1
op
let vtop = v(vcc)
set vtop = "$&vtop"
let vhalf = vtop/2
set vhalf = "$&vhalf"

* Vtune = 0, vcc/2 and vcc
foreach k 0 1 2
  let kk = $k
  set point = 0
  if kk > 0.5
    set point = mid
    alter vtune dc = $vhalf
  end
  if kk > 1.5
    set point = top
    alter vtune dc = $vtop
  end
  ac lin 1 60e9 60e9
  let yinv = -i(vsa)/(v(sa) - v(sb))
  let yacc = -i(vpa)/(v(pa) - v(pb))
  let w0 = 2*pi*60e9
  let ci = imag(yinv)/w0*1e15
  let qi = imag(yinv)/real(yinv)
  let ca = imag(yacc)/w0*1e15
  let qa = imag(yacc)/real(yacc)
  echo "inv_c_ff_{$point} = $&ci"
  echo "inv_q_{$point} = $&qi"
  echo "acc_c_ff_{$point} = $&ca"
  echo "acc_q_{$point} = $&qa"
end
.endc
.end
