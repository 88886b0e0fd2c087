v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO cross-coupled pair} -220 -720 0 0 0.50 0.50 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=ta}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=tb}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=off}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l3 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {* Nx=8 at 4 mA keeps 0.5 mA a unit, low Vbe at ss_cold} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 720 -600 0 0 {name=CCA1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l5 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l6 sig_type=std_logic lab=tb}
T {* 150 fF, large against the base input} 780 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1140 -600 0 0 {name=REA1 w=16e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -630 0 0 {name=l7 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1140 -570 0 0 {name=l8 sig_type=std_logic lab=vss}
T {* tail, two of these give 10 Ohm, 80 mV at 8 mA, which limits the class-C peak current} 1200 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1560 -600 0 0 {name=RBA1 w=0.5e-6 l=0.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -630 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1560 -570 0 0 {name=l10 sig_type=std_logic lab=ba}
T {* 2.3 kOhm base feed} 1620 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -600 0 0 {name=MDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l11 sig_type=std_logic lab=ba}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l12 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l14 sig_type=std_logic lab=vss}
T {* base pull-down in power-down} 2040 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 2400 -600 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l15 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l16 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l17 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=CCB1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l19 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l20 sig_type=std_logic lab=ta}
C {sg13g2_pr/rppd.sym} 720 -340 0 0 {name=REB1 w=16e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l21 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1140 -340 0 0 {name=RBB1 w=0.5e-6 l=0.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l24 sig_type=std_logic lab=bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MDB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1580 -370 0 0 {name=l25 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l26 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1580 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
