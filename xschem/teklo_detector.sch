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
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CA1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l9 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l10 sig_type=std_logic lab=ta}
T {* 50 fF, 0.9 of the tank swing at the base} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 720 -600 0 0 {name=RA1 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l11 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l12 sig_type=std_logic lab=ba}
T {* 20 kOhm, under 1% of the tank loss} 780 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1140 -600 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l13 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l14 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l15 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {* Nx=1 at 5 uA} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -600 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l17 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l18 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 1620 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -600 0 0 {name=CWA1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1980 -630 0 0 {name=l21 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1980 -570 0 0 {name=l22 sig_type=std_logic lab=vss}
T {* tank wire and cmim bottom plate} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=CB1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l23 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l24 sig_type=std_logic lab=tb}
T {* 50 fF, 0.9 of the tank swing at the base} 360 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 720 -340 0 0 {name=RB1 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l25 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l26 sig_type=std_logic lab=bb}
T {* 20 kOhm, under 1% of the tank loss} 780 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1140 -340 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l27 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l28 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l29 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1160 -340 0 1 {name=l30 sig_type=std_logic lab=vss}
T {* Nx=1 at 5 uA} 1200 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1580 -370 0 1 {name=l31 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l32 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -340 0 1 {name=l34 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 1620 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -340 0 0 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1980 -370 0 0 {name=l35 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l36 sig_type=std_logic lab=vss}
T {* tank wire and cmim bottom plate} 2040 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=CH1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l37 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l38 sig_type=std_logic lab=vss}
T {* 1 pF hold, bleeds 10 mV/ns} 360 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MH1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 740 -110 0 1 {name=l39 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
T {* 10 uA bleed} 780 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1140 -80 0 0 {name=RR1 w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l43 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l44 sig_type=std_logic lab=br}
T {* same feed as the detector bases} 1200 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1560 -80 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l45 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l46 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 1580 -50 0 1 {name=l47 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1580 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
T {* Nx=2 at 10 uA, same density as the detector} 1620 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -80 0 0 {name=MR1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_pin.sym} 2000 -110 0 1 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {* 10 uA, same as the bleed} 2040 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 150 0 1 {name=l53 sig_type=std_logic lab=br}
C {devices/lab_pin.sym} 280 180 0 0 {name=l54 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 320 210 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l56 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 360 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=CR1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 0 {name=l57 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 720 210 0 0 {name=l58 sig_type=std_logic lab=vss}
T {* 0.2 pF} 780 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1140 180 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l59 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1140 210 0 0 {name=l60 sig_type=std_logic lab=vss}
T {* route to the comparator} 1200 130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1560 180 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l61 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1560 210 0 0 {name=l62 sig_type=std_logic lab=vss}
T {* route to the comparator} 1620 130 0 0 0.20 0.20 {}
