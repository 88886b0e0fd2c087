* TEKLO bench fixture

* supply through the package and board path
.subckt bench_rail src out
Rpath src mid 0.2
Lpath mid out 100p
.ends bench_rail

* 100 uA reference from a kit pMOS mirror on the macro's own supply
* The mirror shares vcc, so the iref pin can never be pulled above vcc in power-down.
* L=1u keeps the mirror's output resistance high at the 1.08 V corners
.subckt bench_iref out sup vss
Iin dio vss 100u
XP1 dio dio sup sup sg13_lv_pmos w=8u l=1u ng=2 as=1.36e-12 ad=1.36e-12 ps=10.72e-6 pd=10.72e-6 m=1
XP2 out dio sup sup sg13_lv_pmos w=8u l=1u ng=2 as=1.36e-12 ad=1.36e-12 ps=10.72e-6 pd=10.72e-6 m=1
.ends bench_iref

* digital input through a kit buffer on a bench supply, 50 ps edges at its input
.subckt bench_driver in out vddd vss
XB out in vddd vss sg13g2_buf_2
.ends bench_driver

* mixer input model, one side
.subckt mixer_load out vss
Rmix out vss 1k
Cmix out vss 40f
.ends mixer_load
