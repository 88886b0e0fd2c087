TEKLO bench with a tank that never starts

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

.param tenable=2n

* a power-down after the timeout, during which the bench charges the detector's
* hold node, then a second enable with the pair still held off
.param tdown=360n
.param tcharge=1n
.param tkeep=2n
.param treenable={tdown+10n}
.param tend={treenable+100n}
* vcc less 0.3 V, above the 0.63 V that a running tank leaves at tt and Vtune = 0
* (tune run of 2026-12-23) and above the reference at every corner
.param vheld={vdd-0.3}
.csparam tenable={tenable}
.csparam tdown={tdown}
.csparam treenable={treenable}
.csparam tend={tend}

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref
Vtune vtune_src 0 {vdd/2}
Rtune vtune_src vtune 1k

* pd falls at tenable, rises at tdown and falls again at treenable, reset released, 100 MHz clock
Vpd pd_in 0 pwl(0 {vddd} {tenable} {vddd} {tenable+50p} 0 {tdown} 0 {tdown+50p} {vddd}
+ {treenable} {vddd} {treenable+50p} 0)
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

* charge the hold node to vheld through 100 Ohm while pd is high, as a run before the
* power-down leaves it, then let go 7 ns before the enable
Vcharge charge 0 pwl(0 0 {tdown+tcharge} 0 {tdown+tcharge+50p} 1 {tdown+tcharge+tkeep} 1
+ {tdown+tcharge+tkeep+50p} 0)
Bcharge 0 xdut.det I = v(charge)*({vheld} - v(xdut.det))/100

.control
set num_threads=1
save v(xdut.osc_ok) v(ready) v(timeout) v(vddd) v(xdut.ta) v(xdut.tb) v(xdut.det) v(xdut.ref)

* run past the timeout at 34 clock edges from the enable
stop when time > $&tdown
tran 2p $&tend 0 20p

* osc_ok and ready low throughout, timeout high at the end
let tfrom = tenable + 1n
meas tran ok_max max v(xdut.osc_ok) from=$&tfrom to=$&tdown
meas tran ready_max max v(ready) from=$&tfrom to=$&tdown
meas tran tank_max max v(xdut.ta) from=$&tfrom to=$&tdown
meas tran tank_min min v(xdut.ta) from=$&tfrom to=$&tdown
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

* power-down with a charged hold node, then the second enable
delete all
resume
meas tran det_held find v(xdut.det) at=$&treenable
let tfrom = treenable + 1n
meas tran det_ok_max max v(xdut.osc_ok) from=$&tfrom to=$&tend
meas tran det_ready_max max v(ready) from=$&tfrom to=$&tend
meas tran det_ref find v(xdut.ref) at=$&tend
let last = length(time) - 1
let half = v(vddd)[last]/2
let restart_ok = (det_ok_max lt half) * (det_ready_max lt half)
echo "held_det_v = $&det_held"
echo "restart_ref_v = $&det_ref"
echo "restart_osc_ok_max_v = $&det_ok_max"
echo "restart_ready_max_v = $&det_ready_max"
echo "restart_ok = $&restart_ok"
.endc
.end
