TEKLO bench with a tank that never starts

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

.param tenable=2n

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref
Vtune vtune_src 0 {vdd/2}
Rtune vtune_src vtune 1k

* pd falls at tenable, reset released, 100 MHz clock
Vpd pd_in 0 pwl(0 {vddd} {tenable} {vddd} {tenable+50p} 0)
Vrst rst_in 0 {vddd}
Vclk clk_in 0 pulse(0 {vddd} 0.3n 50p 50p 4.95n 10n)
Xdrv_pd pd_in pd vddd 0 bench_driver
Xdrv_rst rst_in rst_n vddd 0 bench_driver
Xdrv_clk clk_in clk vddd 0 bench_driver

Xdut vcc 0 vddd vtune iref outp outn clk rst_n pd ready timeout teklo
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* hold both pair bases at vss, so the tank cannot start while the
* followers, detector and comparator run as in the wake bench
* (no start pulses, because a tank with its pair held off only rings down)
Rhold_a xdut.xcore.xpair.ba 0 10
Rhold_b xdut.xcore.xpair.bb 0 10

.control
set num_threads=1
save v(xdut.osc_ok) v(ready) v(timeout) v(vddd) v(xdut.ta) v(xdut.tb)

* run past the timeout at 34 clock edges from the enable
tran 2p 360n 0 20p

* osc_ok and ready low throughout, timeout high at the end
meas tran ok_max max v(xdut.osc_ok) from=3n to=360n
meas tran ready_max max v(ready) from=3n to=360n
meas tran tank_max max v(xdut.ta) from=3n to=360n
meas tran tank_min min v(xdut.ta) from=3n to=360n
let last = length(time) - 1
let half = v(vddd)[last]/2
let no_ok = ok_max lt half
let no_ready = ready_max lt half
let timed_out = v(timeout)[last] gt half
let stuck_ok = no_ok * no_ready * timed_out
let tank_swing_mv = (tank_max - tank_min)/2*1000
echo "osc_ok_max_v = $&ok_max"
echo "ready_max_v = $&ready_max"
echo "tank_swing_mv = $&tank_swing_mv"
echo "stuck_ok = $&stuck_ok"
.endc
.end
