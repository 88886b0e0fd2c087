TEKLO output cells bench

.include $ROOT/benches/teklo_fixture.sp

* tank drive at 63 GHz
* The open end is driven from antiphase sources at vdd through 2 Ohm. A stand-in
* tank behind 100 Ohm oscillated at ff_cold through the follower's negative input
* conductance. The source amplitude is still set from a short transient so that
* v(ta) has the stated peak.
.param fosc=63e9
.param samp=0
.csparam vsup={vdd}

* supplies
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail

* bias cell, enabled through a kit buffer
Xiref iref vcc_src 0 bench_iref
Ven_in en_in 0 {vddd}
Xdrv_en en_in en vddd 0 bench_driver
Xbias vcc 0 iref en 0 0 vbp vbn vccs off teklo_bias

* meters of each cell's supply current
Vm_fol_vcc vcc vcc_fol 0
Vm_fol_vccs vccs vccs_fol 0
Vm_det_vccs vccs vccs_det 0
Vm_cmp_vcc vcc vcc_cmp 0

* tank drive, antiphase sources
Vsp sp 0 dc {vdd} ac 1 sin({vdd} {samp} {fosc})
Vsn sn 0 dc {vdd} ac 1 180 sin({vdd} {-samp} {fosc})
Rsp sp ta 2
Rsn sn tb 2

* cells under test
Xfollower ta tb outp outn vcc_fol vccs_fol vbn off 0 teklo_follower
Xdetector ta tb vccs_det vbn det ref off 0 teklo_detector
Xcomparator det ref vcc_cmp vbn off osc_ok 0 teklo_comparator
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load
Xseq_in ok_buf osc_ok vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(ta) v(tb) v(outp) v(outn) v(det) v(ref) v(osc_ok) i(vm_fol_vcc) i(vm_fol_vccs) i(vm_det_vccs) i(vm_cmp_vcc)

* tank gain of the source, small signal
ac lin 1 63e9 63e9
let gain = mag(v(ta))
echo "tank_gain = $&gain"
set gain_text = "$&gain"

* no drive, osc_ok must stay low
alterparam samp = 0
reset
tran 1p 4n 0 1p
meas tran ok_idle find v(osc_ok) at=3.9n
meas tran det_idle find v(det) at=3.9n
meas tran ref_idle find v(ref) at=3.9n
meas tran idet_avg avg i(vm_det_vccs) from=3n to=3.9n
meas tran icmp_avg avg i(vm_cmp_vcc) from=3n to=3.9n
let stuck_ok = ok_idle lt 0.5*vsup
let offset_mv = (ref_idle - det_idle)*1000
let detector_ua = idet_avg*1e6
let comparator_ua = icmp_avg*1e6
echo "stuck_ok = $&stuck_ok"
set stuck_text = "$&stuck_ok"
echo "det_ref_offset_mv = $&offset_mv"
set det_idle_text = "$&det_idle"
echo "detector_ua = $&detector_ua"
echo "comparator_ua = $&comparator_ua"

* large-signal tank gain at 75 mV, the follower's small-signal
* negative conductance makes the AC figure read high
let a = 0.075/$gain_text
set amp_text = "$&a"
alterparam samp = $amp_text
reset
tran 0.5p 1.5n 0 0.5p
meas tran cal_max max v(ta) from=1.1825n to=1.5n
meas tran cal_min min v(ta) from=1.1825n to=1.5n
let gain_cal = (cal_max - cal_min)/2/$amp_text
set gain_trip = "$&gain_cal"

* 50 mV per side, osc_ok must stay low
let a = 0.05/$gain_trip
set amp_text = "$&a"
alterparam samp = $amp_text
reset
tran 0.5p 10n 0 0.5p
meas tran ok_low find v(osc_ok) at=9.9n
meas tran det_low avg v(det) from=9.5n to=9.9n
meas tran ta_lo_max max v(ta) from=9.5n to=9.9n
meas tran ta_lo_min min v(ta) from=9.5n to=9.9n
let tank_low_mv = (ta_lo_max - ta_lo_min)/2*1000
let trip_low_ok = ok_low lt 0.5*vsup
let det_rise_low_mv = (det_low - $det_idle_text)*1000
echo "tank_low_mv = $&tank_low_mv"
echo "det_rise_low_mv = $&det_rise_low_mv"
echo "trip_low_ok = $&trip_low_ok"

* 100 mV per side, osc_ok must go high
let a = 0.1/$gain_trip
set amp_text = "$&a"
alterparam samp = $amp_text
reset
tran 0.5p 10n 0 0.5p
meas tran ok_high find v(osc_ok) at=9.9n
meas tran det_high avg v(det) from=9.5n to=9.9n
meas tran ta_hi_max max v(ta) from=9.5n to=9.9n
meas tran ta_hi_min min v(ta) from=9.5n to=9.9n
let tank_high_mv = (ta_hi_max - ta_hi_min)/2*1000
let trip_high_ok = ok_high gt 0.5*vsup
let det_rise_high_mv = (det_high - $det_idle_text)*1000
echo "tank_high_mv = $&tank_high_mv"
echo "det_rise_high_mv = $&det_rise_high_mv"
echo "trip_high_ok = $&trip_high_ok"

* time to osc_ok, taken only once it has risen, because a failed measure voids the run
if ok_high > 0.5*vsup
  let half = 0.5*vsup
  meas tran t_ok when v(osc_ok)=$&half rise=1
  let osc_ok_ns = t_ok*1e9
  echo "osc_ok_ns = $&osc_ok_ns"
end

* the row's figure: osc_ok high at 100 mV a side and low with the tank still
let trip_100mv_ok = trip_high_ok*$stuck_text
echo "trip_100mv_ok = $&trip_100mv_ok"

* tank swing that the amplitude loop holds, 0.35 V a side at 1.08 V
* and 0.2 V at 1.32 V, straight between
let full = 0.35 - (vsup - 1.08)*0.625
set full_text = "$&full"

* large-signal tank gain at that swing, the follower's small-signal
* negative conductance makes the AC figure read high
let a = $full_text/$gain_text
set amp_text = "$&a"
alterparam samp = $amp_text
reset
tran 0.2p 1.5n 0 0.2p
meas tran cal_max max v(ta) from=1.1825n to=1.5n
meas tran cal_min min v(ta) from=1.1825n to=1.5n
let gain_cal = (cal_max - cal_min)/2/$amp_text
set gain_full = "$&gain_cal"

* held swing, follower amplitude, transfer and current
let a = $full_text/$gain_full
set amp_text = "$&a"
alterparam samp = $amp_text
reset
tran 0.2p 3n 0 0.2p
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=2.6825n to=3n
meas tran vd_min min vd from=2.6825n to=3n
meas tran ta_max max v(ta) from=2.6825n to=3n
meas tran ta_min min v(ta) from=2.6825n to=3n
meas tran ifol_c avg i(vm_fol_vcc) from=2.6825n to=3n
meas tran ifol_s avg i(vm_fol_vccs) from=2.6825n to=3n
meas tran ve_min min v(outp) from=2.6825n to=3n
let out_amp_mv = (vd_max - vd_min)/2*1000
let tank_mv = (ta_max - ta_min)/2*1000
let follower_ma = (ifol_c + ifol_s)*1000
let emitter_min_mv = ve_min*1000
echo "tank_mv = $&tank_mv"
echo "out_amp_mv = $&out_amp_mv"
let follower_gain = out_amp_mv/(2*tank_mv)
echo "follower_gain = $&follower_gain"
echo "emitter_min_mv = $&emitter_min_mv"
echo "follower_ma = $&follower_ma"

* power-down with the tank still driven, osc_ok must be held low
alter ven_in dc = 0
tran 1p 2n 0 1p
meas tran ok_pd find v(osc_ok) at=1.9n
let pd_low_ok = ok_pd lt 0.5*vsup
echo "pd_low_ok = $&pd_low_ok"
.endc
.end
