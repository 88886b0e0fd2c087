TEKLO varactor section bench

* drive the strip nodes of section 1 differentially at vcc
Vsa sa 0 dc {vdd} ac 0.5
Vsb sb 0 dc {vdd} ac 0.5 180
Vtune vtune_src 0 0
Rtune vtune_src vtune 1k

* hold the other strip nodes at vcc
Xvar sa vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ sb vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vtune 0 teklo_varactors
Vvcc vcc 0 {vdd}

.control
set num_threads=1
op
let vtop = v(vcc)
set vtop = "$&vtop"

* read C and Q at 60 GHz at Vtune = 0, then at vcc
foreach k 0 1
  let kk = $k
  set point = low
  if kk > 0.5
    set point = high
    alter vtune dc = $vtop
  end
  ac lin 1 60e9 60e9
  let y = -i(vsa)/(v(sa) - v(sb))
  let c = imag(y)/(2*pi*60e9)*1e15
  let q = imag(y)/real(y)
  echo "c_{$point}_ff = $&c"
  echo "q_{$point} = $&q"
end
.endc
.end
