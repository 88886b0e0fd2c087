TEKLO power-down bench

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
* meter of the macro's own vcc current, apart from the bench mirror's
Vvcc_meter vcc_rail vcc 0
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref_src vcc_src 0 bench_iref
Vref_meter iref_src iref 0
Vtune vtune_src 0 {vdd/2}
Rtune vtune_src vtune 1k

* power-down held, reset released, 100 MHz clock running
Vpd pd_in 0 {vddd}
Vrst rst_in 0 {vddd}
Vclk clk_in 0 pulse(0 {vddd} 1n 50p 50p 4.95n 10n)
Xdrv_pd pd_in pd vddd 0 bench_driver
Xdrv_rst rst_in rst_n vddd 0 bench_driver
Xdrv_clk clk_in clk vddd 0 bench_driver

Xdut vcc 0 vddd vtune iref outp outn clk rst_n pd ready timeout teklo
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

.control
set num_threads=1
save i(vvcc_meter) i(vref_meter)
tran 10p 20n

* count current either way through the vcc and iref pins
meas tran ivcc avg i(vvcc_meter) from=10n to=20n
meas tran iref_in avg i(vref_meter) from=10n to=20n
let vcc_ua = ivcc*1e6
let iref_ua = iref_in*1e6
let idd_ua = abs(vcc_ua) + abs(iref_ua)
echo "vcc_ua = $&vcc_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
