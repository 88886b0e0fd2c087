v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEKLO varactor array} -220 -720 0 0 0.50 0.50 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=a1}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=a2}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=a3}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=a4}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=a5}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=a6}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=a7}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=a8}
C {devices/iopin.sym} -200 -280 0 0 {name=p9 lab=a9}
C {devices/iopin.sym} -200 -240 0 0 {name=p10 lab=a10}
C {devices/iopin.sym} -200 -200 0 0 {name=p11 lab=a11}
C {devices/iopin.sym} -200 -160 0 0 {name=p12 lab=a12}
C {devices/iopin.sym} -200 -120 0 0 {name=p13 lab=a13}
C {devices/iopin.sym} -200 -80 0 0 {name=p14 lab=a14}
C {devices/iopin.sym} -200 -40 0 0 {name=p15 lab=a15}
C {devices/iopin.sym} -200 0 0 0 {name=p16 lab=a16}
C {devices/iopin.sym} -200 40 0 0 {name=p17 lab=b1}
C {devices/iopin.sym} -200 80 0 0 {name=p18 lab=b2}
C {devices/iopin.sym} -200 120 0 0 {name=p19 lab=b3}
C {devices/iopin.sym} -200 160 0 0 {name=p20 lab=b4}
C {devices/iopin.sym} -200 200 0 0 {name=p21 lab=b5}
C {devices/iopin.sym} -200 240 0 0 {name=p22 lab=b6}
C {devices/iopin.sym} -200 280 0 0 {name=p23 lab=b7}
C {devices/iopin.sym} -200 320 0 0 {name=p24 lab=b8}
C {devices/iopin.sym} -200 360 0 0 {name=p25 lab=b9}
C {devices/iopin.sym} -200 400 0 0 {name=p26 lab=b10}
C {devices/iopin.sym} -200 440 0 0 {name=p27 lab=b11}
C {devices/iopin.sym} -200 480 0 0 {name=p28 lab=b12}
C {devices/iopin.sym} -200 520 0 0 {name=p29 lab=b13}
C {devices/iopin.sym} -200 560 0 0 {name=p30 lab=b14}
C {devices/iopin.sym} -200 600 0 0 {name=p31 lab=b15}
C {devices/iopin.sym} -200 640 0 0 {name=p32 lab=b16}
C {devices/ipin.sym} -200 680 0 0 {name=p33 lab=vtune}
C {devices/iopin.sym} -200 720 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=Ma1_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l3 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {* six 2.5u ng=1 fingers per strip node (m=6 on the kit device), 2.5u for the tuning range that the extracted core needs} 360 -650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -600 0 0 {name=Mb1_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 -630 0 0 {name=l25 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 -600 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2840 -570 0 0 {name=l27 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=Ma2_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l49 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l50 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l51 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -340 0 0 {name=Mb2_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 -370 0 0 {name=l73 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 -340 0 0 {name=l74 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2840 -310 0 0 {name=l75 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 -340 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=Ma3_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l97 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l98 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l99 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -80 0 0 {name=Mb3_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 -110 0 0 {name=l121 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 -80 0 0 {name=l122 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2840 -50 0 0 {name=l123 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 -80 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=Ma4_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 150 0 0 {name=l145 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 180 0 0 {name=l146 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 320 210 0 0 {name=l147 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 180 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 180 0 0 {name=Mb4_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 150 0 0 {name=l169 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l170 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2840 210 0 0 {name=l171 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 180 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=Ma5_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 410 0 0 {name=l193 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 440 0 0 {name=l194 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 320 470 0 0 {name=l195 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 440 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 440 0 0 {name=Mb5_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 410 0 0 {name=l217 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 440 0 0 {name=l218 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2840 470 0 0 {name=l219 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 440 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=Ma6_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 670 0 0 {name=l241 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 700 0 0 {name=l242 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 320 730 0 0 {name=l243 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 700 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 700 0 0 {name=Mb6_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 670 0 0 {name=l265 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 700 0 0 {name=l266 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2840 730 0 0 {name=l267 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 700 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=Ma7_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 930 0 0 {name=l289 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 960 0 0 {name=l290 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 320 990 0 0 {name=l291 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 960 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 960 0 0 {name=Mb7_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 930 0 0 {name=l313 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 960 0 0 {name=l314 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2840 990 0 0 {name=l315 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 960 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=Ma8_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 1190 0 0 {name=l337 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l338 sig_type=std_logic lab=a8}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l339 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1220 0 0 {name=Mb8_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 1190 0 0 {name=l361 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 1220 0 0 {name=l362 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 2840 1250 0 0 {name=l363 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 1220 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1480 0 0 {name=Ma9_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l385 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 1480 0 0 {name=l386 sig_type=std_logic lab=a9}
C {devices/lab_pin.sym} 320 1510 0 0 {name=l387 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 1480 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1480 0 0 {name=Mb9_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 1450 0 0 {name=l409 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 1480 0 0 {name=l410 sig_type=std_logic lab=b9}
C {devices/lab_pin.sym} 2840 1510 0 0 {name=l411 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 1480 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1740 0 0 {name=Ma10_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l433 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 1740 0 0 {name=l434 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l435 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 1740 0 0 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1740 0 0 {name=Mb10_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 1710 0 0 {name=l457 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 1740 0 0 {name=l458 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 2840 1770 0 0 {name=l459 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 1740 0 0 {name=l460 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=Ma11_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l481 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l482 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l483 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l484 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 2000 0 0 {name=Mb11_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 1970 0 0 {name=l505 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 2000 0 0 {name=l506 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 2840 2030 0 0 {name=l507 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 2000 0 0 {name=l508 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=Ma12_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l529 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 2260 0 0 {name=l530 sig_type=std_logic lab=a12}
C {devices/lab_pin.sym} 320 2290 0 0 {name=l531 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 2260 0 0 {name=l532 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 2260 0 0 {name=Mb12_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 2230 0 0 {name=l553 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 2260 0 0 {name=l554 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 2840 2290 0 0 {name=l555 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 2260 0 0 {name=l556 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2520 0 0 {name=Ma13_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 2490 0 0 {name=l577 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l578 sig_type=std_logic lab=a13}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l579 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 2520 0 0 {name=l580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 2520 0 0 {name=Mb13_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 2490 0 0 {name=l601 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 2520 0 0 {name=l602 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 2840 2550 0 0 {name=l603 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 2520 0 0 {name=l604 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2780 0 0 {name=Ma14_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 2750 0 0 {name=l625 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 2780 0 0 {name=l626 sig_type=std_logic lab=a14}
C {devices/lab_pin.sym} 320 2810 0 0 {name=l627 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 2780 0 0 {name=l628 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 2780 0 0 {name=Mb14_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 2750 0 0 {name=l649 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 2780 0 0 {name=l650 sig_type=std_logic lab=b14}
C {devices/lab_pin.sym} 2840 2810 0 0 {name=l651 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 2780 0 0 {name=l652 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=Ma15_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 3010 0 0 {name=l673 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 3040 0 0 {name=l674 sig_type=std_logic lab=a15}
C {devices/lab_pin.sym} 320 3070 0 0 {name=l675 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 3040 0 0 {name=l676 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 3040 0 0 {name=Mb15_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 3010 0 0 {name=l697 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 3040 0 0 {name=l698 sig_type=std_logic lab=b15}
C {devices/lab_pin.sym} 2840 3070 0 0 {name=l699 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 3040 0 0 {name=l700 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=Ma16_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 320 3270 0 0 {name=l721 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l722 sig_type=std_logic lab=a16}
C {devices/lab_pin.sym} 320 3330 0 0 {name=l723 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 320 3300 0 0 {name=l724 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 3300 0 0 {name=Mb16_1 l=0.13u w=2.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m rfmode=@rfmode" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 2840 3270 0 0 {name=l745 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2800 3300 0 0 {name=l746 sig_type=std_logic lab=b16}
C {devices/lab_pin.sym} 2840 3330 0 0 {name=l747 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2840 3300 0 0 {name=l748 sig_type=std_logic lab=vss}
