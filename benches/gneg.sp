TEKLO negative conductance bench

.include $ROOT/spice/teklo_line.sp
.include $ROOT/spice/teklo_core.sp
.include $ROOT/benches/teklo_fixture.sp

* supplies, tuning and enable
Vvcc vcc_src 0 {vdd}
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Vtune vtune_src 0 0
Ven en_in 0 {vddd}

* whole core as loaded in the macro
Xrail_w vcc_src vcc_w bench_rail
Xiref_w iref_w vcc_src 0 bench_iref
Xen_w en_in en_w vddd 0 bench_driver
Rtune_w vtune_src vtune_w 1k
Xcore_w ta tb vcc_w 0 vtune_w vbp_w off_w teklo_core
Xbias_w vcc_w 0 iref_w en_w 0 0 vbp_w vbn_w vccs_w off_w teklo_bias
Xfol_w ta tb outp_w outn_w vcc_w vccs_w vbn_w off_w 0 teklo_follower
Xmixp_w outp_w 0 mixer_load
Xmixn_w outn_w 0 mixer_load
Xdet_w ta tb vccs_w vbn_w det_w ref_w off_w 0 teklo_detector
Xcmp_w det_w ref_w vcc_w vbn_w off_w ok_w 0 teklo_comparator
Xroute_a ta 0 cparasitic c=3f
Xroute_b tb 0 cparasitic c=3f
Iw tb ta dc 0 ac 1

* line with its varactors alone
Xrail_l vcc_src vcc_l bench_rail
Rtune_l vtune_src vtune_l 1k
Xline_l la a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ lb b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vcc_l 0 teklo_line
Xvar_l la a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ lb b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vtune_l 0 teklo_varactors
Il lb la dc 0 ac 1

* followers with the mixer model alone, on their own bias
Xrail_f vcc_src vcc_f bench_rail
Xiref_f iref_f vcc_src 0 bench_iref
Xen_f en_in en_f vddd 0 bench_driver
Xbias_f vcc_f 0 iref_f en_f 0 0 vbp_f vbn_f vccs_f off_f teklo_bias
Xfol_f fa fb outp_f outn_f vcc_f vccs_f vbn_f off_f 0 teklo_follower
Xmixp_f outp_f 0 mixer_load
Xmixn_f outn_f 0 mixer_load
* the inputs are AC-coupled, so 100 MOhm only fixes their DC level
Rdc_fa fa vcc_f 100meg
Rdc_fb fb vcc_f 100meg
If fb fa dc 0 ac 1

* detector alone, on its own bias
Xrail_d vcc_src vcc_d bench_rail
Xiref_d iref_d vcc_src 0 bench_iref
Xen_d en_in en_d vddd 0 bench_driver
Xbias_d vcc_d 0 iref_d en_d 0 0 vbp_d vbn_d vccs_d off_d teklo_bias
Xdet_d da db vccs_d vbn_d det_d ref_d off_d 0 teklo_detector
Rdc_da da vcc_d 100meg
Rdc_db db vcc_d 100meg
Id db da dc 0 ac 1

.control
set num_threads=1
* 1 TOhm from every node to ground, as in the tune decks: at ss_hot the operating point of
* a Vtune point after the first failed with singular nodes between the series pieces of
* the drawn bias's rppd divider and at its dummy npn13G2 (gneg at ss_hot in
* runs/2026-12-25-ci)
option rshunt=1e12
option numdgt=8
op
let vtop = v(vcc_src)
set vtop = "$&vtop"

* bias of the whole core
let vbp_headroom_mv = (v(vcc_w) - v(vbp_w))*1000
let vbp_v = v(vbp_w)
let pair_ma = 2*@q.xcore_w.xpair.xqa1.qnpn13g2[ic]*1000
echo "vbp_v = $&vbp_v"
echo "vbp_headroom_mv = $&vbp_headroom_mv"
echo "pair_ma = $&pair_ma"

* The saturation margins of the current sources need device probes, which the
* extracted bias does not keep, so benches/margins.sp prints them on the
* schematics (make margins).

* Vtune = 0, then Vtune = vcc
foreach k 0 1
  let kk = $k
  set end = low
  if kk > 0.5
    set end = high
    alter vtune dc = $vtop
  end
  ac lin 701 40e9 80e9
  let yw = 1/(v(ta) - v(tb))
  let yl = 1/(v(la) - v(lb))
  let yf = 1/(v(fa) - v(fb))
  let yd = 1/(v(da) - v(db))
  let bw = imag(yw)
  let gw = real(yw)
  let gl = real(yl)
  let gf = real(yf)
  let gd = real(yd)

  * resonance of the whole core
  let f0 = -1
  meas ac f0 when bw=0 rise=1
  if f0 < 0
    echo "gneg: no resonance at the $end end"
    quit 1
  end

  * each part at that frequency
  meas ac g_total find gw at=f0
  meas ac g_line find gl at=f0
  meas ac g_fol find gf at=f0
  meas ac g_det find gd at=f0
  let w0 = 2*pi*f0
  let cp = imag(yw - yl - yf - yd)
  let cf = imag(yf)
  let cd = imag(yd)
  meas ac b_pair find cp at=f0
  meas ac b_fol find cf at=f0
  meas ac b_det find cd at=f0
  let c_pair_ff = b_pair/w0*1e15
  let c_fol_ff = b_fol/w0*1e15
  let c_det_ff = b_det/w0*1e15
  echo "c_pair_{$end}_ff = $&c_pair_ff"
  echo "c_follower_{$end}_ff = $&c_fol_ff"
  echo "c_detector_{$end}_ff = $&c_det_ff"

  * equivalent parallel capacitance of the open end, half the susceptance slope
  let dbw = deriv(bw)/(2*pi)
  meas ac slope find dbw at=f0
  let c_eq_ff = slope/2*1e15
  echo "c_eq_{$end}_ff = $&c_eq_ff"

  let g_pair = g_total - g_line - g_fol - g_det
  let g_loss = g_line + (g_fol + abs(g_fol))/2 + (g_det + abs(g_det))/2
  let ratio = -g_pair/g_loss
  let fghz = f0/1e9
  let gl_ms = g_line*1e3
  let gf_ms = g_fol*1e3
  let gd_ms = g_det*1e3
  let gp_ms = g_pair*1e3
  echo "f_{$end}_ac_ghz = $&fghz"
  echo "g_line_{$end}_ms = $&gl_ms"
  echo "g_follower_{$end}_ms = $&gf_ms"
  echo "g_detector_{$end}_ms = $&gd_ms"
  echo "g_pair_{$end}_ms = $&gp_ms"
  echo "ratio_{$end} = $&ratio"
  set ratio_{$end} = "$&ratio"
end

* the smaller of the two
let rl = $ratio_low
let rh = $ratio_high
let ratio_min = (rl + rh - abs(rl - rh))/2
echo "ratio_min = $&ratio_min"

* 11 Vtune points from 0 to vcc, each part taken alone as above
* the least is kept in a variable, because each ac makes a new plot
set ratio_sweep_min = 1e6
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let vt = $vtop*$k/10
  alter vtune dc = $&vt
  ac lin 401 40e9 80e9
  let yw = 1/(v(ta) - v(tb))
  let yl = 1/(v(la) - v(lb))
  let yf = 1/(v(fa) - v(fb))
  let yd = 1/(v(da) - v(db))
  let bw = imag(yw)
  let gw = real(yw)
  let gl = real(yl)
  let gf = real(yf)
  let gd = real(yd)
  let f0 = -1
  meas ac f0 when bw=0 rise=1
  if f0 < 0
    echo "gneg: no resonance at Vtune point $k"
    quit 1
  end
  meas ac g_total find gw at=f0
  meas ac g_line find gl at=f0
  meas ac g_fol find gf at=f0
  meas ac g_det find gd at=f0
  let g_pair = g_total - g_line - g_fol - g_det
  let g_loss = g_line + (g_fol + abs(g_fol))/2 + (g_det + abs(g_det))/2
  let ratio = -g_pair/g_loss
  let fghz = f0/1e9
  echo "f_sweep_{$k}_ghz = $&fghz"
  echo "ratio_sweep_{$k} = $&ratio"
  let least = $ratio_sweep_min
  if ratio < least
    set ratio_sweep_min = "$&ratio"
  end
end
echo "ratio_sweep_min = $ratio_sweep_min"
.endc
.end
