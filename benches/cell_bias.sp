TEKLO bias bench

.include $ROOT/benches/teklo_fixture.sp

* feed the supply through the package path, enable, and take iref from the bench mirror
Vsup sup 0 {vdd}
Xrail sup vcc bench_rail
Ven en 0 {vdd}
Xiref iref vcc 0 bench_iref

* hold the amplitude loop off, det pulled to vss below ref
Vref ref 0 0
XRdet det 0 0 rppd w=0.5e-6 l=2e-6 m=1 b=0

* load vbp with the pair's feeds, two Nx=8 devices and their 10 Ohm tail
Xdut vcc 0 iref en det ref vbp vbn vccs off teklo_bias
XRfa vbp ba 0 rhigh w=0.5e-6 l=0.6e-6 m=1 b=0
XRfb vbp bb 0 rhigh w=0.5e-6 l=0.6e-6 m=1 b=0
XQa vcc ba e 0 npn13G2 Nx=8
XQb vcc bb e 0 npn13G2 Nx=8
XRe1 e 0 0 rppd w=16e-6 l=1e-6 m=1 b=0
XRe2 e 0 0 rppd w=16e-6 l=1e-6 m=1 b=0

.control
set num_threads=1
op
let vbp = v(vbp)
let margin = v(vcc) - v(vbp)
let itail = v(e)/10*1e3
let headroom = v(vcc) - v(iref)
echo "vbp_v = $&vbp"
echo "vbp_margin_v = $&margin"
echo "pair_ma = $&itail"
echo "iref_headroom_v = $&headroom"
.endc
.end
