TEKLO tune bench, one run a tuning point

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp

* run: 1 starts at Vtune = 0 and ramps to vcc once f_low is read, 0 starts at vcc/2
.param ramp_run=1

* emitter probes: 1 for the pair's shared emitter e, 2 for its own emitters ea and eb
.param pair_emitters=1

* Vtune slew, vcc in 20 ns, the fastest that the macro is specified for
.param slew_time=20n
.param vstart={(1 - ramp_run)*vdd/2}

* charge of the 1 mV differential start, C_eq of the open end (197 fF at Vtune = 0, 165 fF at vcc/2)
.param ceq={ramp_run*197f + (1 - ramp_run)*165f}
.param tkick=100p
.param tstart=2n
.param ikick={ceq*1m/tkick}

* time step limit, chosen by the halving test in doc/design_notes.md
.param tune_step=0.13p

* settling checks
* A point is read once the tank's half swing and the supply current have each moved
* by under 1% over both of the last two chunks. The current is watched because the bias
* overshoots and rings for about 10 ns after the enable, and the pair's capacitance, and
* with it the frequency, follows the current while the voltage-limited swing does not.
* After the ramp Vtune must also be within 1% of vcc.
.param chunk=0.5n
.param window=0.45n
.param steady_band=10m
.param tgrow=10n
.param tfirst=30n
.param tsettle=10n
.param tstop={tfirst + slew_time + tsettle}

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
* meter of the macro's own vcc current, apart from the bench mirror's
Vvcc_meter vcc_rail vcc 0
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune ramp, started by an alter of ramp_at (in seconds) once the first point is read
* The ramp is a behavioural source, so its start can follow the reading without a breakpoint.
Vramp_at ramp_at 0 dc 1
Btune vtune_src 0 V = {vstart} + ({vdd} - {vstart})*min(max((time - v(ramp_at))/{slew_time}, 0), 1)
Rtune vtune_src vtune 1k

* running: pd low, reset released at 20 ps, clock idle
* The sequencer sees no input event at the operating point, so the release
* is what raises bias_en. The start waits for the bias to settle.
Vpd pd_in 0 0
Vrst rst_in 0 pwl(0 0 20p 0 70p {vddd})
Vclk clk_in 0 0
Xdrv_pd pd_in pd vddd 0 bench_driver
Xdrv_rst rst_in rst_n vddd 0 bench_driver
Xdrv_clk clk_in clk vddd 0 bench_driver

Xdut vcc 0 vddd vtune iref outp outn clk rst_n pd ready timeout teklo
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* start charge every 0.5 ns from tstart until the tank passes 10 mV, because the
* pair's bias ramps over about 5 ns and a single early kick decays before it has gain
* (a bench latch: lat charges while the tank exceeds 10 mV and gates the kicks off)
* The pulse train is a behavioural source, because a pulse source's edges stay
* breakpoints for the whole run, and at ss_cold and ff_cold the class-C pair's time
* step collapsed on such an edge long after the kicks had stopped.
Bkick_train kick 0 V = (time > {tstart}) * ((time - {tstart}) - 0.5n*floor((time - {tstart})/0.5n) < {tkick})
* the charge current fades as lat nears 1 V, so the latch never chatters
Blatch 0 lat I = (abs(v(xdut.ta) - v(xdut.tb)) > 0.01) ? 1m*(1 - v(lat)) : 0
Clatch lat 0 1p
Rlatch lat 0 1g
Bkick xdut.tb xdut.ta I = (v(lat) < 0.5) ? {ikick}*v(kick) : 0

.csparam ramp_run={ramp_run}
.csparam pair_emitters={pair_emitters}
.csparam vtop={vdd}
.csparam slew_time={slew_time}
.csparam tstart={tstart}
.csparam tune_step={tune_step}
.csparam chunk={chunk}
.csparam window={window}
.csparam steady_band={steady_band}
.csparam tgrow={tgrow}
.csparam tfirst={tfirst}
.csparam tsettle={tsettle}
.csparam tstop={tstop}

.control
set num_threads=1
* Put 1 TOhm from every node to ground. Without it the first Newton step of the
* operating point at ss_hot finds a node between the series pieces of the drawn
* bias's rppd divider singular while the bias is off, and the run is rejected.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(vtune) v(vtune_src) i(vvcc_meter) v(vcc_src) v(iref)
if pair_emitters = 2
  save v(xdut.xcore.xpair.ea) v(xdut.xcore.xpair.eb)
else
  save v(xdut.xcore.xpair.e)
end

* run to the first check
let tnext = tstart + 1n
stop when time > $&tnext
tran $&tune_step $&tstop 0 $&tune_step
if time[length(time) - 1] lt tnext
  echo "error: the transient stopped before the first check"
  quit 1
end

* run in chunks until the first point is steady
let amp_prev = 0
let amp_older = 0
let idd_prev = 0
let idd_older = 0
let done = 0
while done = 0
  let vdt = v(xdut.ta) - v(xdut.tb)
  let tfrom = tnext - window
  meas tran top max vdt from=$&tfrom to=$&tnext
  meas tran bottom min vdt from=$&tfrom to=$&tnext
  let amp = (top - bottom)/2
  meas tran idd_now avg i(vvcc_meter) from=$&tfrom to=$&tnext
  let amp_steady = (abs(amp - amp_prev) lt steady_band*amp) * (abs(amp_prev - amp_older) lt steady_band*amp)
  let idd_steady = (abs(idd_now - idd_prev) lt steady_band*abs(idd_now)) * (abs(idd_prev - idd_older) lt steady_band*abs(idd_now))
  let done = (amp gt 10m) * amp_steady * idd_steady
  let amp_older = amp_prev
  let amp_prev = amp
  let idd_older = idd_prev
  let idd_prev = idd_now
  if done = 0
    let tnext = tnext + chunk
    if (amp lt 10m) * (tnext gt tstart + tgrow)
      echo "error: the tank did not start within the run"
      quit 1
    end
    if tnext gt tfirst
      echo "error: the tank did not settle at the first point within the run"
      quit 1
    end
    delete all
    stop when time > $&tnext
    resume
    if time[length(time) - 1] lt tnext
      echo "error: the transient stopped before a check"
      quit 1
    end
  end
end
let read_ns = tnext*1e9
echo "read_ns = $&read_ns"

* measure the active current and the iref pin over the last two chunks
if ramp_run = 0
  let tfrom = tnext - 2*chunk
  meas tran iavg avg i(vvcc_meter) from=$&tfrom to=$&tnext
  let idd_ma = iavg*1000
  echo "idd_ma = $&idd_ma"
  meas tran viref avg v(iref) from=$&tfrom to=$&tnext
  let iref_margin_v = v(vcc_src)[0] - viref
  echo "iref_margin_v = $&iref_margin_v"
end

* ramp Vtune to vcc, then run in chunks until the second point is steady
if ramp_run = 1
  alter vramp_at dc = $&tnext
  let ramp_end = tnext + slew_time
  let ramp_end_ns = ramp_end*1e9
  echo "ramp_end_ns = $&ramp_end_ns"
  let tnext = ramp_end
  let amp_prev = 0
  let amp_older = 0
  let idd_prev = 0
  let idd_older = 0
  let done = 0
  while done = 0
    let tnext = tnext + chunk
    if tnext gt ramp_end + tsettle
      echo "error: the tank did not settle after the Vtune ramp within the run"
      quit 1
    end
    delete all
    stop when time > $&tnext
    resume
    if time[length(time) - 1] lt tnext
      echo "error: the transient stopped after the Vtune ramp"
      quit 1
    end
    let vdt = v(xdut.ta) - v(xdut.tb)
    let tfrom = tnext - window
    meas tran top max vdt from=$&tfrom to=$&tnext
    meas tran bottom min vdt from=$&tfrom to=$&tnext
    let amp = (top - bottom)/2
    meas tran idd_now avg i(vvcc_meter) from=$&tfrom to=$&tnext
    let vtune_error = abs(v(vtune)[length(time) - 1] - vtop)
    let amp_steady = (abs(amp - amp_prev) lt steady_band*amp) * (abs(amp_prev - amp_older) lt steady_band*amp)
    let idd_steady = (abs(idd_now - idd_prev) lt steady_band*abs(idd_now)) * (abs(idd_prev - idd_older) lt steady_band*abs(idd_now))
    let done = (amp gt 10m) * amp_steady * idd_steady * (vtune_error lt steady_band*vtop)
    let amp_older = amp_prev
    let amp_prev = amp
    let idd_older = idd_prev
    let idd_prev = idd_now
  end
end
let end_ns = tnext*1e9
echo "end_ns = $&end_ns"

* write the run for tools/teklo_wave.py
let vd = v(outp) - v(outn)
let vdt = v(xdut.ta) - v(xdut.tb)
let vsource = v(vtune_src)
wrdata tune_wave.txt vd vdt vsource

* report the voltage peaks over the whole run, start-up and ramp included
if pair_emitters = 2
  let vce_a = v(xdut.ta) - v(xdut.xcore.xpair.ea)
  let vce_b = v(xdut.tb) - v(xdut.xcore.xpair.eb)
else
  let vce_a = v(xdut.ta) - v(xdut.xcore.xpair.e)
  let vce_b = v(xdut.tb) - v(xdut.xcore.xpair.e)
end
let vce_a_max = vecmax(vce_a)
let vce_b_max = vecmax(vce_b)
let vce_max = (vce_a_max + vce_b_max + abs(vce_a_max - vce_b_max))/2
let vce_a_min = vecmin(vce_a)
let vce_b_min = vecmin(vce_b)
let vce_min = (vce_a_min + vce_b_min - abs(vce_a_min - vce_b_min))/2
let strip_a = vecmax(v(xdut.ta))
let strip_b = vecmax(v(xdut.tb))
let strip_vss = (strip_a + strip_b + abs(strip_a - strip_b))/2
let gate_a = vecmax(v(xdut.ta) - v(vtune))
let gate_b = vecmax(v(xdut.tb) - v(vtune))
let strip_vtune = (gate_a + gate_b + abs(gate_a - gate_b))/2
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
echo "strip_vss_max_v = $&strip_vss"
echo "strip_vtune_max_v = $&strip_vtune"
.endc
.end
