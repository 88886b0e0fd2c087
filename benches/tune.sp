TEKLO tune bench at one tuning point

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp
.include $ROOT/benches/teklo_running.sp

* tuning point, set for each deck by tools/teklo_wave.py (low: 0, mid: vdd/2, high: vdd)
.param vstart={vdd/2}

* charge of the 1 mV differential start, C_eq of the open end at the point (gneg at tt:
* 197 fF at Vtune = 0, 165 fF at vcc/2, 151 fF at vcc), set with the point
.param ceq=165f
.param tkick=100p
.param tstart=0.1n
.param ikick={ceq*1m/tkick}

* time step limit: with trap, halving 0.01 ps moves the frequency at Vtune = 0 by 0.07% at
* ff_hot and 0.11% at fast transistors, 1.08 V and 125 C, where 0.04 ps reads it about 1%
* low at the large swing of the fast corners (signoff/teklo_step.toml)
.param tune_step=0.01p

* settling checks: a chunk between checks, the window of each check, the latest start
* of oscillation after the kick and the latest end
* A point is read once the tank's half swing has moved by under 0.15% over a chunk and
* the supply current by under 0.25% over each of the last two, because the pair's
* capacitance, and with it the frequency, follows the current while the voltage-limited
* swing does not.
.param chunk=0.25n
.param window=0.25n
.param settle_band=1.5m
.param current_band=2.5m
* a healthy tank passes 10 mV 0.27 to 0.35 ns after the first kick at ss_hot
* (runs/2026-12-25-tune), so a dead one is called after 2 ns
.param tgrow=2n
.param tlimit=12n

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc_rail bench_rail
* meter of the macro's own vcc current, apart from the bench mirror's
Vvcc_meter vcc_rail vcc 0
* the logic supply, which holds bias_en high
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune at the point from the operating point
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

.csparam tstart={tstart}
.csparam tune_step={tune_step}
.csparam chunk={chunk}
.csparam window={window}
.csparam settle_band={settle_band}
.csparam current_band={current_band}
.csparam tgrow={tgrow}
.csparam tlimit={tlimit}

.control
set num_threads=1
* trap, which has no numerical damping: at the 0.01 ps limit it reads the frequency at
* Vtune = 0 about 0.2% above gear, whose halvings keep moving it by about 0.2%
option method=trap
* Put 1 TOhm from every node to ground. Without it the first Newton step of the
* operating point at ss_hot finds a node between the series pieces of the drawn
* bias's rppd divider singular while the bias is off, and the run is rejected.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(vtune) v(vtune_src) i(vvcc_meter) v(vcc_src) v(iref)

* run until the tank has settled
let tnext = tstart + 0.75n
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
      echo "error: the tank did not settle within the run"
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

* the supply current and the iref pin over the last two chunks
let tfrom = tnext - 2*chunk
meas tran iavg avg i(vvcc_meter) from=$&tfrom to=$&tnext
let idd_ma = iavg*1000
echo "idd_ma = $&idd_ma"
meas tran viref avg v(iref) from=$&tfrom to=$&tnext
let iref_margin_v = v(vcc_src)[0] - viref
echo "iref_margin_v = $&iref_margin_v"

* write the run for tools/teklo_wave.py
let vd = v(outp) - v(outn)
let vdt = v(xdut.ta) - v(xdut.tb)
let vstep = v(vtune_src)
wrdata tune_wave.txt vd vdt vstep
.endc
.end
