v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO bias and enable} -220 -720 0 0 0.50 0.50 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=en}
C {devices/opin.sym} -200 -440 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -200 -400 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -200 -360 0 0 {name=p7 lab=vccs}
C {devices/opin.sym} -200 -320 0 0 {name=p8 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MI1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.34p ps=5.36u pd=2.68u}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l1 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {* en to off, on vcc} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -600 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 740 -630 0 0 {name=l5 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 740 -570 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -600 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1160 -570 0 0 {name=l9 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l10 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 -630 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l12 sig_type=std_logic lab=vcc}
T {* complement of off} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -600 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l14 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -600 0 0 {name=MS1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l18 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l19 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {* iref series switch, 20 mV at 100 uA} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {* input diode, two 50 uA units} 2460 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l30 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 740 -310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {* grounds vbn in power-down} 780 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -340 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 -310 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l36 sig_type=std_logic lab=vss}
T {* 12 units, 600 uA to the replica} 1200 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 -370 0 0 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 -310 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -340 0 0 {name=MR3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -340 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MR4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -310 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MR5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MR6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -80 0 0 {name=MR7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1160 -110 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 -50 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 0 {name=MR8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 -110 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -80 0 0 {name=MR9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2000 -110 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -50 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MR10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l69 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MR11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 320 150 0 0 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 180 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 210 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 180 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=MR12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 740 150 0 0 {name=l77 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 700 180 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 210 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 180 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 180 0 0 {name=MP1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=4.08p ad=3.4p ps=28.08u pd=23.4u}
C {devices/lab_pin.sym} 1160 210 0 0 {name=l81 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l82 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l83 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l84 sig_type=std_logic lab=vcc}
T {* wide so the output holds at 0.1 V headroom} 1200 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=MP2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=4.08p ad=3.4p ps=28.08u pd=23.4u}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l86 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l87 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l88 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 180 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l89 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 180 0 0 {name=l90 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2000 150 0 0 {name=l91 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l92 sig_type=std_logic lab=vcc}
T {* mirror off in power-down} 2040 130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 2400 180 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l95 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l96 sig_type=std_logic lab=vss}
T {* replica of one pair side} 2460 130 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=RR1 w=1e-6 l=1.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 410 0 0 {name=l97 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 300 470 0 0 {name=l98 sig_type=std_logic lab=vss}
T {* sets the pair current ratio} 360 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 740 410 0 0 {name=l99 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 700 440 0 0 {name=l100 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 740 470 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 440 0 0 {name=l102 sig_type=std_logic lab=vss}
T {* vbp to vss in power-down} 780 390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1140 440 0 0 {name=CV1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l104 sig_type=std_logic lab=vss}
T {* holds vbp against the base currents} 1200 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MH1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=4.08p ad=3.4p ps=28.08u pd=23.4u}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l105 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l106 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l108 sig_type=std_logic lab=vcc}
T {* vccs header, off in power-down} 1620 390 0 0 0.20 0.20 {}
