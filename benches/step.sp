TEKLO frequency at Vtune = 0 for the halving test of the time step

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp
.include $ROOT/benches/teklo_running.sp

* time step limit, set for each run by tools/teklo_wave.py step
.param step_limit=0.01p

* charge of the 1 mV differential start, C_eq of the open end at Vtune = 0
.param ceq=197f
.param tkick=100p
.param tstart=0.1n
.param ikick={ceq*1m/tkick}

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
Vvcc_meter vcc_rail vcc 0
* the logic supply, which holds bias_en high
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune held at 0 V through the tuning pin's 1 kOhm
Vtune vtune_src 0 dc 0
Rtune vtune_src vtune 1k

* the macro running with its bias on from the operating point
Xdut vcc 0 vddd vtune iref outp outn teklo_running
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* one start pulse of 1 mV on the open end
Bkick xdut.tb xdut.ta I = (time > {tstart}) * (time < {tstart + tkick}) * {ikick}

.csparam step_limit={step_limit}

.control
set num_threads=1
* the tune decks' integration method
option method=trap
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) i(vvcc_meter)
tran $&step_limit 3n 0 $&step_limit
let vd = v(outp) - v(outn)
let idd = i(vvcc_meter)
wrdata step_wave.txt vd idd
.endc
.end
