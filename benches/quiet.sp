TEKLO bench with the bias enabled and the tank still, for the qualifier under mismatch

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

* pd falls at tenable; the clock's rising edges fall at 10.3, 20.3, 30.3 and 40.3 ns,
* and the sequencer would raise ready at the fourth of them on an osc_ok high from the
* enable, so the run ends at 45 ns
.param tenable=2n
.param tend=45n
.csparam tenable={tenable}
.csparam tend={tend}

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

* 15 Ohm across the open end holds the tank still: the pair's negative
* resistance is far larger, so the bias, followers, detector and comparator
* run as in a tank that has not started
Rdead xdut.ta xdut.tb 15

.control
set num_threads=1
* 1 TOhm from every node to ground, as in the gneg bench: one mismatch sample at
* ff_hot stopped at 0.05 ps with a singular node in the drawn bias's rppd divider
option rshunt=1e12
save v(xdut.osc_ok) v(ready) v(vddd) v(xdut.det) v(xdut.ref) v(xdut.ta) v(xdut.tb)
* with the tank still the clock's and the bias's edges set the step: at tt a 0.1 ns limit
* over 45 ns read the same figures to five digits as 0.02 ns over 40 ns, in 16 against
* 19 s of CPU
tran 5p $&tend 0 100p

* osc_ok and ready low from the enable to the end
meas tran ok_max max v(xdut.osc_ok) from=$&tenable to=$&tend
meas tran ready_max max v(ready) from=$&tenable to=$&tend
let dr = v(xdut.det)-v(xdut.ref)
meas tran det_ref_max max dr from=$&tenable to=$&tend
let last = length(time) - 1
let half = v(vddd)[last]/2
let det_ref_end_mv = (v(xdut.det)[last] - v(xdut.ref)[last])*1000
let det_ref_max_mv = det_ref_max*1000
let quiet_ok = (ok_max lt half)*(ready_max lt half)
echo "osc_ok_max_v = $&ok_max"
echo "ready_max_v = $&ready_max"
echo "det_ref_quiet_mv = $&det_ref_end_mv"
echo "det_ref_peak_mv = $&det_ref_max_mv"
echo "quiet_ok = $&quiet_ok"
.endc
.end
