TEKLO tune bench

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

* charge of the 1 mV differential start, C_eq of the open end
.param ceq=146f
.param tkick=100p
.param tstart=2n
.param ikick={ceq*1m/tkick}

* tuning steps, each point read over the last 20 cycles before its end
.param tlow=7n
.param tmid=9.5n
.param thigh=12n

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
* meter of the macro's own vcc current, apart from the bench mirror's
Vvcc_meter vcc_rail vcc 0
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune = 0, vcc/2 and vcc in one run, because the sequencer's Icarus
* image can run only once in an ngspice process
Vtune vtune_src 0 pwl(0 0 {tlow} 0 {tlow+50p} {vdd/2} {tmid} {vdd/2} {tmid+50p} {vdd})
Rtune vtune_src vtune 1k

* running: pd low, reset released at 20 ps, clock idle
* The sequencer sees no input event at the operating point, so the release
* is what raises bias_en; the start waits for the bias to settle.
Vpd pd_in 0 0
Vrst rst_in 0 pwl(0 0 20p 0 70p {vddd})
Vclk clk_in 0 0
Xdrv_pd pd_in pd vddd 0 bench_driver
Xdrv_rst rst_in rst_n vddd 0 bench_driver
Xdrv_clk clk_in clk vddd 0 bench_driver

Xdut vcc 0 vddd vtune iref outp outn clk rst_n pd ready timeout teklo
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* start charge into the open end, once after the operating point
Ikick xdut.tb xdut.ta pulse(0 {ikick} {tstart} 1p 1p {tkick} 1)

.csparam tlow={tlow}
.csparam tmid={tmid}
.csparam thigh={thigh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.xcore.xpair.e) i(vvcc_meter) v(vcc_src) v(iref)

* Vtune = 0
stop when time > $&tlow
tran 0.13p $&thigh 0 0.13p
let vd = v(outp) - v(outn)
wrdata tune_low.txt vd

* Vtune = vcc/2, also the active current and the iref pin
delete all
stop when time > $&tmid
resume
let vd = v(outp) - v(outn)
wrdata tune_mid.txt vd
let tfrom = tmid - 2n
meas tran iavg avg i(vvcc_meter) from=$&tfrom to=$&tmid
let idd_ma = iavg*1000
echo "idd_ma = $&idd_ma"
meas tran viref avg v(iref) from=$&tfrom to=$&tmid
let iref_margin_v = v(vcc_src)[0] - viref
echo "iref_margin_v = $&iref_margin_v"

* Vtune = vcc
delete all
resume
let vd = v(outp) - v(outn)
wrdata tune_high.txt vd

* report the highest collector-emitter peak of the whole run
let vce = vecmax(v(xdut.ta) - v(xdut.xcore.xpair.e))
let vceb = vecmax(v(xdut.tb) - v(xdut.xcore.xpair.e))
let vce_max = (vce + vceb + abs(vce - vceb))/2
echo "vce_max_v = $&vce_max"
.endc
.end
