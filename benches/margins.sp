TEKLO current-source margin bench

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
option numdgt=8
op

* bias of the whole core
let vbp_headroom_mv = (v(vcc_w) - v(vbp_w))*1000
let replica_ua = abs(@n.xbias_w.xmp2.nsg13_lv_pmos[ids])*1e6
echo "vbp_headroom_mv = $&vbp_headroom_mv"
echo "replica_ua = $&replica_ua"

* saturation margin of each current source, vds less vdsat
* The loop sink carries no current at the operating point. The follower pull-downs
* run in triode at the slow corners by design, and the comparator's second stage
* pulls up as a switch while osc_ok is low, so none of them is listed.
let margin_mr1_mv = (abs(@n.xbias_w.xmr1.nsg13_lv_nmos[vds]) - abs(@n.xbias_w.xmr1.nsg13_lv_nmos[vdss]))*1000
echo "margin_mr1_mv = $&margin_mr1_mv"
let margin_mp2_mv = (abs(@n.xbias_w.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xbias_w.xmp2.nsg13_lv_pmos[vdss]))*1000
echo "margin_mp2_mv = $&margin_mp2_mv"
let margin_mt1_mv = (abs(@n.xbias_w.xmt1.nsg13_lv_pmos[vds]) - abs(@n.xbias_w.xmt1.nsg13_lv_pmos[vdss]))*1000
echo "margin_mt1_mv = $&margin_mt1_mv"
let margin_mo1_mv = (abs(@n.xbias_w.xmo1.nsg13_lv_pmos[vds]) - abs(@n.xbias_w.xmo1.nsg13_lv_pmos[vdss]))*1000
echo "margin_mo1_mv = $&margin_mo1_mv"
let margin_det_mh1_mv = (abs(@n.xdet_w.xmh1.nsg13_lv_nmos[vds]) - abs(@n.xdet_w.xmh1.nsg13_lv_nmos[vdss]))*1000
echo "margin_det_mh1_mv = $&margin_det_mh1_mv"
let margin_det_mr1_mv = (abs(@n.xdet_w.xmr1.nsg13_lv_nmos[vds]) - abs(@n.xdet_w.xmr1.nsg13_lv_nmos[vdss]))*1000
echo "margin_det_mr1_mv = $&margin_det_mr1_mv"
let margin_det_mr4_mv = (abs(@n.xdet_w.xmr4.nsg13_lv_nmos[vds]) - abs(@n.xdet_w.xmr4.nsg13_lv_nmos[vdss]))*1000
echo "margin_det_mr4_mv = $&margin_det_mr4_mv"
let margin_fol_mb1_mv = (abs(@n.xfol_w.xmb1.nsg13_lv_nmos[vds]) - abs(@n.xfol_w.xmb1.nsg13_lv_nmos[vdss]))*1000
echo "margin_fol_mb1_mv = $&margin_fol_mb1_mv"
let margin_fol_mb3_mv = (abs(@n.xfol_w.xmb3.nsg13_lv_pmos[vds]) - abs(@n.xfol_w.xmb3.nsg13_lv_pmos[vdss]))*1000
echo "margin_fol_mb3_mv = $&margin_fol_mb3_mv"
let margin_cmp_m1_mv = (abs(@n.xcmp_w.xm1.nsg13_lv_nmos[vds]) - abs(@n.xcmp_w.xm1.nsg13_lv_nmos[vdss]))*1000
echo "margin_cmp_m1_mv = $&margin_cmp_m1_mv"
let margin_cmp_m3_mv = (abs(@n.xcmp_w.xm3.nsg13_lv_pmos[vds]) - abs(@n.xcmp_w.xm3.nsg13_lv_pmos[vdss]))*1000
echo "margin_cmp_m3_mv = $&margin_cmp_m3_mv"
let margin_min_mv = margin_mr1_mv
let margin_min_mv = (margin_min_mv + margin_mp2_mv - abs(margin_min_mv - margin_mp2_mv))/2
let margin_min_mv = (margin_min_mv + margin_mt1_mv - abs(margin_min_mv - margin_mt1_mv))/2
let margin_min_mv = (margin_min_mv + margin_mo1_mv - abs(margin_min_mv - margin_mo1_mv))/2
let margin_min_mv = (margin_min_mv + margin_det_mh1_mv - abs(margin_min_mv - margin_det_mh1_mv))/2
let margin_min_mv = (margin_min_mv + margin_det_mr1_mv - abs(margin_min_mv - margin_det_mr1_mv))/2
let margin_min_mv = (margin_min_mv + margin_det_mr4_mv - abs(margin_min_mv - margin_det_mr4_mv))/2
let margin_min_mv = (margin_min_mv + margin_fol_mb1_mv - abs(margin_min_mv - margin_fol_mb1_mv))/2
let margin_min_mv = (margin_min_mv + margin_fol_mb3_mv - abs(margin_min_mv - margin_fol_mb3_mv))/2
let margin_min_mv = (margin_min_mv + margin_cmp_m1_mv - abs(margin_min_mv - margin_cmp_m1_mv))/2
let margin_min_mv = (margin_min_mv + margin_cmp_m3_mv - abs(margin_min_mv - margin_cmp_m3_mv))/2
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
