TEKLO bias bench

.include $ROOT/benches/teklo_fixture.sp

* feed the supply through the package path, enable, and take iref from the bench mirror
Vsup sup 0 {vdd}
Xrail sup vcc bench_rail
Ven en 0 {vdd}
Xiref iref vcc 0 bench_iref

* load vbp with the pair's feeds, two Nx=2 devices and their 20 Ohm tail
Xdut vcc 0 iref en vbp vbn vccs off teklo_bias
XRfa vbp ba 0 rhigh w=0.5e-6 l=0.6e-6 m=1 b=0
XRfb vbp bb 0 rhigh w=0.5e-6 l=0.6e-6 m=1 b=0
XQa vcc ba e 0 npn13G2 Nx=2
XQb vcc bb e 0 npn13G2 Nx=2
XRe1 e 0 0 rppd w=4e-6 l=1e-6 m=1 b=0
XRe2 e 0 0 rppd w=4e-6 l=1e-6 m=1 b=0
XRe3 e 0 0 rppd w=4e-6 l=1e-6 m=1 b=0
XRe4 e 0 0 rppd w=4e-6 l=1e-6 m=1 b=0

.control
set num_threads=1
op
let vbp = v(vbp)
let margin = v(vcc) - v(vbp)
let itail = v(e)/20*1e3
let headroom = v(vcc) - v(iref)
echo "vbp_v = $&vbp"
echo "vbp_margin_v = $&margin"
echo "pair_ma = $&itail"
echo "iref_headroom_v = $&headroom"
.endc
.end
