TEKLO wake-up bench

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

* charge of the 1 mV differential start, C_eq of the open end
.param ceq=165f
.param tkick=100p
.param ikick={ceq*1m/tkick}
.param tenable=2n
.csparam tenable={tenable}

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref
Vtune vtune_src 0 {vdd/2}
Rtune vtune_src vtune 1k

* pd falls at tenable, reset released, 100 MHz clock with its edges away from the enable
Vpd pd_in 0 pwl(0 {vddd} {tenable} {vddd} {tenable+50p} 0)
Vrst rst_in 0 {vddd}
Vclk clk_in 0 pulse(0 {vddd} 0.3n 50p 50p 4.95n 10n)
Xdrv_pd pd_in pd vddd 0 bench_driver
Xdrv_rst rst_in rst_n vddd 0 bench_driver
Xdrv_clk clk_in clk vddd 0 bench_driver

Xdut vcc 0 vddd vtune iref outp outn clk rst_n pd ready timeout teklo
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* start charge every 0.5 ns from the enable until the tank passes 10 mV
* (a bench latch: lat charges while the tank exceeds 10 mV and gates the kicks off)
* The pulse train is a behavioural source, because a pulse source's edges stay
* breakpoints for the whole run, and the class-C pair's time step collapsed on
* such an edge at tt long after the kicks had stopped.
Bkick_train kick 0 V = (time > {tenable+20p}) * ((time - {tenable+20p}) - 0.5n*floor((time - {tenable+20p})/0.5n) < {tkick})
* the charge current fades as lat nears 1 V, so the latch never chatters
Blatch 0 lat I = (abs(v(xdut.ta) - v(xdut.tb)) > 0.01) ? 1m*(1 - v(lat)) : 0
Clatch lat 0 1p
Rlatch lat 0 1g
Bkick xdut.tb xdut.ta I = (v(lat) < 0.5) ? {ikick}*v(kick) : 0

.control
set num_threads=1
* Loosen the Newton tolerance for this run alone. Its figures are an envelope
* time and a flag, which moved by under 1% from reltol=1e-4, and the run must
* last to ready, so the tighter tune tolerance would cost five times the CPU.
option reltol=1e-2
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(pd) v(vddd) v(ready) v(timeout)

* run until ready, then 5 ns more, 120 ns at most
stop when v(ready) > 0.5
tran 0.5p 120n 0 0.5p
let last = length(time) - 1
* the stop fires on the way up, so test ready against the same 0.5 V
let seen = v(ready)[last] gt 0.5
if seen
  let ready_ns = (time[last] - tenable)*1e9
  echo "ready_ns = $&ready_ns"
  let tend = time[last] + 5n
  delete all
  stop when time > $&tend
  resume
else
  echo "ready did not rise within the run"
end

* ready without a timeout at the end of the run
let last = length(time) - 1
let ready_high = v(ready)[last] gt v(vddd)[last]/2
let timeout_high = v(timeout)[last] gt v(vddd)[last]/2
let ready_ok = ready_high * (1 - timeout_high)
echo "ready = $&ready_ok"
let vd = v(outp) - v(outn)
wrdata wake.txt vd v(pd) v(vddd) v(ready)
.endc
.end
