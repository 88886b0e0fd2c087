TEKLO qualifier at the still tank: the detector's quiet level against its reference and the comparator's threshold

.include $ROOT/benches/teklo_fixture.sp

* supplies, reference and the bias, enabled, with the amplitude loop's inputs on vss as in teklo
Vvcc vcc 0 {vdd}
Xiref iref vcc 0 bench_iref
Ven en 0 {vdd}
Xbias vcc 0 iref en 0 0 vbp vbn vccs off teklo_bias

* the open end at its DC level, vcc through the strip, driven in antiphase for the AC run
Vta ta 0 dc {vdd} ac 1
Vtb tb 0 dc {vdd} ac 1 180
Xdetector ta tb vccs vbn det ref off 0 teklo_detector

* Vrise adds to the detector's output before the comparator: the sweep finds
* the rise of det from the still tank at which osc_ok goes high
Vrise det_cmp det 0
Xcomparator det_cmp ref vcc vbn off osc_ok 0 teklo_comparator

.control
set num_threads=1
option rshunt=1e12
op
let det_ref_mv = (v(det) - v(ref))*1000
echo "det_ref_mv = $&det_ref_mv"
set det_ref_text = "$&det_ref_mv"
dc vrise -0.02 0.08 0.0002
let half = 0.5*v(vcc)[0]
meas dc rise_trip when v(osc_ok)=$&half rise=1
let trip_rise_mv = rise_trip*1000
let threshold_mv = trip_rise_mv + $det_ref_text
echo "trip_rise_mv = $&trip_rise_mv"
echo "threshold_mv = $&threshold_mv"

* the detector's load on the open end and the share of the swing at its bases, at 63 GHz
ac lin 1 63e9 63e9
let coupling = mag(v(xdetector.ba))
let c_side_ff = -imag(i(vta))/(2*pi*63e9)*1e15
let g_side_us = -real(i(vta))*1e6
echo "coupling = $&coupling"
echo "c_side_ff = $&c_side_ff"
echo "g_side_us = $&g_side_us"
.endc
.end
