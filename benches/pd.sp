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
save @n.xdut.xbias.xmh1.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmt1.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmi1.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmi3.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm2.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm3.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm8.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm10.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm12.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm14.nsg13_lv_pmos[ids]
save @n.xdut.xcomparator.xm15.nsg13_lv_pmos[ids]
save @q.xdut.xcore.xpair.xqa1.qnpn13g2[ic]
save @q.xdut.xcore.xpair.xqb1.qnpn13g2[ic]
save @q.xdut.xfollower.xqp1.qnpn13g2[ic]
save @q.xdut.xfollower.xqn1.qnpn13g2[ic]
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

* each leakage path from vcc, by the devices that carry it
let path = (abs(@n.xdut.xbias.xmh1.nsg13_lv_pmos[ids]))*1e6
meas tran header_ua avg path from=10n to=20n
let path = (abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]))*1e6
meas tran replica_feed_ua avg path from=10n to=20n
let path = (abs(@n.xdut.xbias.xmt1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]))*1e6
meas tran loop_ua avg path from=10n to=20n
let path = (abs(@n.xdut.xbias.xmi1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmi3.nsg13_lv_pmos[ids]))*1e6
meas tran enable_ua avg path from=10n to=20n
let path = (abs(@n.xdut.xcomparator.xm2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm8.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm10.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm12.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm14.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomparator.xm15.nsg13_lv_pmos[ids]))*1e6
meas tran comparator_ua avg path from=10n to=20n
let path = (abs(@q.xdut.xcore.xpair.xqa1.qnpn13g2[ic]) + abs(@q.xdut.xcore.xpair.xqb1.qnpn13g2[ic]))*1e6
meas tran pair_ua avg path from=10n to=20n
let path = (abs(@q.xdut.xfollower.xqp1.qnpn13g2[ic]) + abs(@q.xdut.xfollower.xqn1.qnpn13g2[ic]))*1e6
meas tran follower_ua avg path from=10n to=20n
let other_ua = vcc_ua - header_ua - replica_feed_ua - loop_ua - enable_ua - comparator_ua - pair_ua - follower_ua
echo "path_header_ua = $&header_ua"
echo "path_replica_feed_ua = $&replica_feed_ua"
echo "path_loop_ua = $&loop_ua"
echo "path_enable_ua = $&enable_ua"
echo "path_comparator_ua = $&comparator_ua"
echo "path_pair_ua = $&pair_ua"
echo "path_follower_ua = $&follower_ua"
echo "path_other_ua = $&other_ua"
.endc
.end
