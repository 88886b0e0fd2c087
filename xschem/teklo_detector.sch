v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO peak detector} -220 -720 0 0 0.50 0.50 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=ta}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=tb}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=vccs}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -200 -440 0 0 {name=p5 lab=det}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=ref}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=off}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CA1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l1 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l2 sig_type=std_logic lab=ta}
T {* 51 fF from the open end: 0.83 of the swing at the bases, about 11 fF on the open end} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 720 -600 0 0 {name=RA1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l3 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l4 sig_type=std_logic lab=ba}
T {* 22 kOhm base feed, a light load on the open end} 780 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1140 -600 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 -630 0 0 {name=l5 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l6 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1160 -570 0 0 {name=l7 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {* two Nx=1 instances a side, each with its own area spread in the kit, to average the mismatch} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1560 -600 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l9 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l10 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1580 -570 0 0 {name=l11 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -600 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l13 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l14 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -600 0 0 {name=CWA1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l17 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
T {* route to the open end} 2460 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=CB1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l19 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l20 sig_type=std_logic lab=tb}
C {sg13g2_pr/rhigh.sym} 720 -340 0 0 {name=RB1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l21 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l22 sig_type=std_logic lab=bb}
C {sg13g2_pr/npn13G2.sym} 1140 -340 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l23 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l24 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1160 -310 0 0 {name=l25 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 -340 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 -370 0 0 {name=l27 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l28 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1580 -310 0 0 {name=l29 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -340 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l31 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l32 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2000 -310 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -340 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -340 0 0 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l35 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2400 -310 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=CH1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l37 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l38 sig_type=std_logic lab=vss}
T {* 38 fF hold with the comparator's input gate, follows the envelope within a few cycles} 360 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MH1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l39 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l42 sig_type=std_logic lab=vss}
T {* 50 uA bleed, 12.5 uA a device, L=0.5u to match the replica sinks} 780 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -80 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 1160 -110 0 0 {name=l43 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l44 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 -50 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l46 sig_type=std_logic lab=vss}
T {* empties the hold node in power-down} 1200 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1560 -80 0 0 {name=RR1 w=1e-6 l=3.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -110 0 0 {name=l47 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1560 -50 0 0 {name=l48 sig_type=std_logic lab=br}
T {* 5.6 kOhm, a quarter of a base feed for the replica's eight devices} 1620 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -80 0 0 {name=MR1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2000 -110 0 0 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -50 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l52 sig_type=std_logic lab=vss}
T {* 50 uA, as the bleed} 2040 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MR4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l56 sig_type=std_logic lab=vss}
T {* 50 uA more, eight devices at the detector's density} 2460 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -80 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"}
C {devices/lab_pin.sym} 2840 -110 0 0 {name=l57 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 2800 -80 0 0 {name=l58 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2840 -50 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -80 0 0 {name=l60 sig_type=std_logic lab=vss}
T {* replica base pull-down in power-down} 2880 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 300 180 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l61 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 280 180 0 0 {name=l62 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 320 210 0 0 {name=l63 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 180 0 0 {name=l64 sig_type=std_logic lab=vss}
T {* replica of the detector's devices, eight Nx=1 instances: the quiet level of the hold node} 360 130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 720 180 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 150 0 0 {name=l65 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 700 180 0 0 {name=l66 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 740 210 0 0 {name=l67 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 740 180 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 180 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l69 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l70 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 1160 210 0 0 {name=l71 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 180 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l73 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l74 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l75 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1980 180 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2000 150 0 0 {name=l77 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1960 180 0 0 {name=l78 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l79 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 180 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l81 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l82 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l83 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2820 180 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2840 150 0 0 {name=l85 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l86 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 2840 210 0 0 {name=l87 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2840 180 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 440 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 410 0 0 {name=l89 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 280 440 0 0 {name=l90 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 320 470 0 0 {name=l91 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 440 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=CR1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l93 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 720 470 0 0 {name=l94 sig_type=std_logic lab=vss}
T {* 218 fF, holds ref steady} 780 390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1140 440 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l95 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l96 sig_type=std_logic lab=vss}
T {* route to the comparator} 1200 390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1560 440 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l97 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l98 sig_type=std_logic lab=vss}
T {* route to the comparator} 1620 390 0 0 0.20 0.20 {}
