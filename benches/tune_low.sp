TEKLO tune bench at Vtune = 0, then a step to vcc

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp
.include $ROOT/benches/teklo_running.sp

* tuning point and the step after it
.param vstart=0
.param vend={vdd}

* charge of the 1 mV differential start, C_eq of the open end
.param ceq=197f
.param tkick=100p
.param tstart=0.1n
.param ikick={ceq*1m/tkick}

* time step limit: at the large swing of the fast corners the frequency reads up to 2%
* low at 0.1 ps; it converges to first order in the step, and halving 0.01 ps moves it by
* about 0.13% (signoff/teklo_step.toml, which reads band_low at 5 fs), so the decks read
* the band's edges about 0.1 to 0.2% low
.param tune_step=0.01p

* settling checks: a chunk between checks, the window of each check, the latest start
* of oscillation after the kick and the latest end
* A check passes when the tank's half swing moved by under 0.3% since the last chunk,
* and after the step when Vtune is also within 50 mV of its new value. The points are
* read before the step, so the step's end needs only the new amplitude.
* A point is read only once the supply current has also moved by under 0.5% over each
* of the last two chunks, because the pair's capacitance, and with it the frequency,
* follows the current while the voltage-limited swing does not.
.param chunk=0.5n
.param window=0.45n
.param settle_band=3m
.param current_band=5m
.param vtune_band=50m
* a healthy tank passes 10 mV 0.27 to 0.35 ns after the first kick at ss_hot
* (runs/2026-12-25-tune), so a dead one is called after 2 ns
.param tgrow=2n
.param tlimit=30n

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
* meter of the macro's own vcc current, apart from the bench mirror's
Vvcc_meter vcc_rail vcc 0
* the logic supply, which holds bias_en high
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune from the operating point, stepped by alter once the point is read
Vtune vtune_src 0 dc {vstart}
Rtune vtune_src vtune 1k

* the macro running with its bias on from the operating point (benches/teklo_running.sp);
* the sequencer's start is the wake bench's
Xdut vcc 0 vddd vtune iref outp outn teklo_running
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* start charge every 0.5 ns from tstart until the tank passes 10 mV, so that a tank
* that a single kick leaves below the latch's level gets another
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

.csparam vend={vend}
.csparam tstart={tstart}
.csparam tune_step={tune_step}
.csparam chunk={chunk}
.csparam window={window}
.csparam settle_band={settle_band}
.csparam current_band={current_band}
.csparam vtune_band={vtune_band}
.csparam tgrow={tgrow}
.csparam tlimit={tlimit}

.control
set num_threads=1
* Put 1 TOhm from every node to ground. Without it the first Newton step of the
* operating point at ss_hot finds a node between the series pieces of the drawn
* bias's rppd divider singular while the bias is off, and the run is rejected.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.xcore.xpair.e) v(vtune) v(vtune_src) v(xdut.det) v(xdut.ref) i(vvcc_meter)

* run until the tank has settled at the first point
let tnext = tstart + 1n
stop when time > $&tnext
tran $&tune_step $&tlimit 0 $&tune_step
if time[length(time) - 1] lt tnext
  echo "error: the transient stopped before the first check"
  quit 1
end
let amp_prev = 0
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
  let idd_steady = (abs(idd_now - idd_prev) lt current_band*abs(idd_now)) * (abs(idd_prev - idd_older) lt current_band*abs(idd_now))
  let done = (amp gt 10m) * (abs(amp - amp_prev) lt settle_band*amp) * idd_steady
  let amp_prev = amp
  let idd_older = idd_prev
  let idd_prev = idd_now
  if done = 0
    let tnext = tnext + chunk
    if (amp lt 10m) * (tnext gt tstart + tgrow)
      echo "error: the tank did not start within the run"
      quit 1
    end
    if tnext gt tlimit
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

* print the detector and reference levels where the point is read
let tfrom = tnext - window
meas tran det_avg avg v(xdut.det) from=$&tfrom to=$&tnext
meas tran ref_avg avg v(xdut.ref) from=$&tfrom to=$&tnext
echo "det_v = $&det_avg"
echo "ref_v = $&ref_avg"

* step Vtune, then run until the amplitude and Vtune have settled
alter vtune dc = $&vend
let amp_prev = 0
let done = 0
while done = 0
  let tnext = tnext + chunk
  if tnext gt tlimit
    echo "error: the tank did not settle after the Vtune step within the run"
    quit 1
  end
  delete all
  stop when time > $&tnext
  resume
  if time[length(time) - 1] lt tnext
    echo "error: the transient stopped after the Vtune step"
    quit 1
  end
  let vdt = v(xdut.ta) - v(xdut.tb)
  let tfrom = tnext - window
  meas tran top max vdt from=$&tfrom to=$&tnext
  meas tran bottom min vdt from=$&tfrom to=$&tnext
  let amp = (top - bottom)/2
  let vtune_error = abs(v(vtune)[length(time) - 1] - vend)
  let done = (amp gt 10m) * (abs(amp - amp_prev) lt settle_band*amp) * (vtune_error lt vtune_band)
  let amp_prev = amp
end
let end_ns = tnext*1e9
echo "end_ns = $&end_ns"

* write the run for tools/teklo_wave.py
let vd = v(outp) - v(outn)
let vdt = v(xdut.ta) - v(xdut.tb)
let vstep = v(vtune_src)
wrdata tune_wave.txt vd vdt vstep

* report the voltage peaks over the whole run, start-up included
let vce_a = vecmax(v(xdut.ta) - v(xdut.xcore.xpair.e))
let vce_b = vecmax(v(xdut.tb) - v(xdut.xcore.xpair.e))
let vce_max = (vce_a + vce_b + abs(vce_a - vce_b))/2
let strip_a = vecmax(v(xdut.ta))
let strip_b = vecmax(v(xdut.tb))
let strip_vss = (strip_a + strip_b + abs(strip_a - strip_b))/2
let gate_a = vecmax(v(xdut.ta) - v(vtune))
let gate_b = vecmax(v(xdut.tb) - v(vtune))
let strip_vtune = (gate_a + gate_b + abs(gate_a - gate_b))/2
echo "vce_max_v = $&vce_max"
echo "strip_vss_max_v = $&strip_vss"
echo "strip_vtune_max_v = $&strip_vtune"
.endc
.end
