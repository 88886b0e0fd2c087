TEKLO pair conductance bench

* drive the collectors differentially at vcc, as the tank does
Vta ta 0 dc {vdd} ac 0.5
Vtb tb 0 dc {vdd} ac 0.5 180
Voff off 0 0

* bias the bases from a 540 uA replica like the bias cell's, one unit of the pair
Vvcc vcc 0 {vdd}
Iref vcc vbp 540u
XQref vbp bref eref 0 npn13G2 Nx=1
XRbref vbp bref 0 rhigh w=0.5e-6 l=5.4e-6 m=1 b=0
XRref eref 0 0 rppd w=2e-6 l=1e-6 m=1 b=0
Cref vbp 0 10p

Xdut ta tb vbp off 0 teklo_pair

.control
set num_threads=1
op
let itail = -(i(vta) + i(vtb))*1e3
echo "itail_ma = $&itail"
ac lin 1 60e9 60e9
let y = -i(vta)/(v(ta) - v(tb))
let g = -real(y)*1e3
echo "gneg_ms = $&g"
.endc
.end
