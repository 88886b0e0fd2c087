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
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=det}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=ref}
C {devices/opin.sym} -200 -360 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} -200 -320 0 0 {name=p8 lab=vbn}
C {devices/opin.sym} -200 -280 0 0 {name=p9 lab=vccs}
C {devices/opin.sym} -200 -240 0 0 {name=p10 lab=off}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MN1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {* input diode, two 50 uA units, wide for a low vbn, short for a fast vbn} 2460 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=MN2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -340 0 0 {name=MR1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 -310 0 0 {name=l35 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l36 sig_type=std_logic lab=vss}
T {* six units, 300 uA into the pMOS diode slews pg within 2 ns} 1200 -390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MR2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1580 -370 0 0 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 -310 0 0 {name=l39 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -340 0 0 {name=MR3 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -310 0 0 {name=l43 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2000 -340 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MR4 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2420 -310 0 0 {name=l47 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MR5 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l51 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=MR6 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l55 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -80 0 0 {name=MRS l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=14.28p ad=13.6p ps=98.28u pd=93.6u}
C {devices/lab_pin.sym} 1160 -110 0 0 {name=l57 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l58 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1160 -50 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l60 sig_type=std_logic lab=vss}
T {* opens the sinks in power-down, the stack cuts their leakage} 1200 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -80 0 0 {name=MP1 l=0.25u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=27.88p ad=27.2p ps=191.9u pd=187.2u}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l62 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 -110 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l64 sig_type=std_logic lab=vcc}
T {* feed mirror input at 300 uA, 0.56 of MP2} 1620 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -80 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2000 -50 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=l66 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2000 -110 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l68 sig_type=std_logic lab=vcc}
T {* mirror off in power-down, holds pg at vcc against the sinks' leakage} 2040 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2400 -80 0 0 {name=RRP w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -110 0 0 {name=l69 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2400 -50 0 0 {name=l70 sig_type=std_logic lab=pgr}
T {* 70 Ohm, pg slewing at 300 uA ramps the feed over about 5 ns from the enable} 2460 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=CRP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 150 0 0 {name=l71 sig_type=std_logic lab=pgr}
C {devices/lab_pin.sym} 300 210 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 740 210 0 0 {name=l73 sig_type=std_logic lab=pgr}
C {devices/lab_pin.sym} 700 180 0 0 {name=l74 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 740 150 0 0 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 180 0 0 {name=l76 sig_type=std_logic lab=vcc}
T {* MP2 gate to vcc in power-down, its leakage sets pd current} 780 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 180 0 0 {name=MP2 l=0.25u w=288u ng=144 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=49.64p ad=48.96p ps=341.6u pd=337u}
C {devices/lab_pin.sym} 1160 210 0 0 {name=l77 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l78 sig_type=std_logic lab=pgr}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l79 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l80 sig_type=std_logic lab=vcc}
T {* 540 uA replica feed, wide for a low saturation voltage} 1200 130 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1560 180 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l82 sig_type=std_logic lab=brp}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l83 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l84 sig_type=std_logic lab=vss}
T {* one unit at the pair's density} 1620 130 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1980 180 0 0 {name=RBR w=0.5e-6 l=5.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l86 sig_type=std_logic lab=brp}
T {* eight times the pair's base feed} 2040 130 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2400 180 0 0 {name=RR1 w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 150 0 0 {name=l87 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l88 sig_type=std_logic lab=vss}
T {* 165 Ohm, sixteen times the pair tail} 2460 130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 410 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 440 0 0 {name=l90 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 320 470 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l92 sig_type=std_logic lab=vss}
T {* vbp to vss in power-down} 360 390 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=CV1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 470 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=MH1 l=0.25u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=6.12p ad=5.44p ps=42.12u pd=37.44u}
C {devices/lab_pin.sym} 1160 470 0 0 {name=l95 sig_type=std_logic lab=vccs}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l96 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 410 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l98 sig_type=std_logic lab=vcc}
T {* header that makes vccs} 1200 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MO1 l=0.25u w=17.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=3.74p ad=2.992p ps=25.4u pd=20.32u}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l99 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l100 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l101 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l102 sig_type=std_logic lab=vcc}
T {* 33 uA into the loop threshold} 1620 390 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1980 440 0 0 {name=ROS w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 410 0 0 {name=l103 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 1980 470 0 0 {name=l104 sig_type=std_logic lab=ref}
T {* 10 kOhm offset above the detector's idle level} 2040 390 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2400 440 0 0 {name=RVS w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 410 0 0 {name=l105 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 2400 470 0 0 {name=l106 sig_type=std_logic lab=vss}
T {* 25 kOhm lowers the threshold as vcc rises} 2460 390 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MT1 l=0.25u w=106u ng=53 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=18.36p ad=18.36p ps=126.4u pd=126.4u}
C {devices/lab_pin.sym} 320 730 0 0 {name=l107 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 280 700 0 0 {name=l108 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 670 0 0 {name=l109 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 700 0 0 {name=l110 sig_type=std_logic lab=vcc}
T {* 200 uA transconductor tail, four times that can take the whole feed} 360 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=MLA l=0.25u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=7.48p ad=6.8p ps=51.48u pd=46.8u}
C {devices/lab_pin.sym} 740 730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l112 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 740 670 0 0 {name=l113 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 740 700 0 0 {name=l114 sig_type=std_logic lab=lt}
T {* amplitude comparison, det side, weak inversion for headroom at ss_cold} 780 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 700 0 0 {name=MLB l=0.25u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=7.48p ad=6.8p ps=51.48u pd=46.8u}
C {devices/lab_pin.sym} 1160 730 0 0 {name=l115 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l116 sig_type=std_logic lab=refl}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l117 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l118 sig_type=std_logic lab=lt}
T {* threshold side} 1200 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=MLD l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l119 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l120 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1580 730 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l122 sig_type=std_logic lab=vss}
T {* sink mirror input} 1620 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 700 0 0 {name=MLZ l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l123 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l124 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l125 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 2000 700 0 0 {name=l126 sig_type=std_logic lab=vss}
T {* 50 uA dead zone, no cut while the tank is still} 2040 650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 2400 700 0 0 {name=RLF w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l127 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l128 sig_type=std_logic lab=lg}
T {* 5.5 kOhm with CLF and the MLS gate, the loop's dominant pole near 1 ns} 2460 650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 960 0 0 {name=CLF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 930 0 0 {name=l129 sig_type=std_logic lab=lg}
C {devices/lab_pin.sym} 300 990 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MLS l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=6.12p ad=5.44p ps=42.12u pd=37.44u}
C {devices/lab_pin.sym} 740 930 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 700 960 0 0 {name=l132 sig_type=std_logic lab=lg}
C {devices/lab_pin.sym} 740 990 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 960 0 0 {name=l134 sig_type=std_logic lab=vss}
T {* eight times MLD, can take more than the whole feed} 780 910 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 960 0 0 {name=MLG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l135 sig_type=std_logic lab=lg}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l136 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1160 990 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 960 0 0 {name=l138 sig_type=std_logic lab=vss}
T {* sink gate to vss in power-down} 1200 910 0 0 0.20 0.20 {}
