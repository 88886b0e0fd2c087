TEKLO Vtune step bench: 0 to vcc, then vcc to 0

.include $ROOT/spice/teklo.sp
.include $ROOT/benches/teklo_fixture.sp
.include $ROOT/benches/teklo_running.sp

* charge of the 1 mV differential start, C_eq of the open end at Vtune = 0
.param ceq=197f
.param tkick=100p
.param tstart=0.1n
.param ikick={ceq*1m/tkick}

* time step limit: this run judges the amplitude's settling and overshoot and the voltage
* peaks, not the frequency, so it runs with gear at four times the tune decks' limit; the
* swing then reads about 4% above the tune decks' reading at ff_hot (runs/2026-12-25-sweep),
* so the peaks err on the high side
.param step_limit=0.04p

* settling checks, as in the tune decks before this bench's steps were split from them:
* a check passes once the tank's half swing has moved by under 0.3% over a chunk, and
* after a step once Vtune is also within 50 mV of its new value
.param chunk=0.5n
.param window=0.45n
.param settle_band=3m
.param vtune_band=50m
.param tgrow=2n
.param tlimit=30n

* supplies and reference
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref

* Vtune from the operating point at 0 V, stepped by alter through the pin's 1 kOhm
Vtune vtune_src 0 dc 0
Rtune vtune_src vtune 1k

* the macro running with its bias on from the operating point (benches/teklo_running.sp)
Xdut vcc 0 vddd vtune iref outp outn teklo_running
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* start pulses and latch as in benches/tune.sp
Bkick_train kick 0 V = (time > {tstart}) * ((time - {tstart}) - 0.5n*floor((time - {tstart})/0.5n) < {tkick})
Blatch 0 lat I = (abs(v(xdut.ta) - v(xdut.tb)) > 0.01) ? 1m*(1 - v(lat)) : 0
Clatch lat 0 1p
Rlatch lat 0 1g
Bkick xdut.tb xdut.ta I = (v(lat) < 0.5) ? {ikick}*v(kick) : 0

.csparam tstart={tstart}
.csparam step_limit={step_limit}
.csparam chunk={chunk}
.csparam window={window}
.csparam settle_band={settle_band}
.csparam vtune_band={vtune_band}
.csparam tgrow={tgrow}
.csparam tlimit={tlimit}
.csparam vdd_v={vdd}

.control
set num_threads=1
* 1 TOhm from every node to ground, as in benches/tune.sp
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.ta) v(xdut.tb) v(xdut.xcore.xpair.e) v(vtune) v(vtune_src)

let tnext = tstart + 1n
stop when time > $&tnext
tran $&step_limit $&tlimit 0 $&step_limit
if time[length(time) - 1] lt tnext
  echo "error: the transient stopped before the first check"
  quit 1
end

* settle at Vtune = 0, then at vcc after the first step and at 0 after the second
let stage = 0
while stage lt 3
  let target = 0
  if stage = 1
    let target = vdd_v
  end
  if stage gt 0
    alter vtune dc = $&target
  end
  let amp_prev = 0
  let done = 0
  while done = 0
    let vdt = v(xdut.ta) - v(xdut.tb)
    let tfrom = tnext - window
    meas tran top max vdt from=$&tfrom to=$&tnext
    meas tran bottom min vdt from=$&tfrom to=$&tnext
    let amp = (top - bottom)/2
    let vtune_error = abs(v(vtune)[length(time) - 1] - target)
    let done = (amp gt 10m) * (abs(amp - amp_prev) lt settle_band*amp) * (vtune_error lt vtune_band)
    let amp_prev = amp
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
  let stage = stage + 1
end
let end_ns = tnext*1e9
echo "end_ns = $&end_ns"

* write the run for tools/teklo_wave.py
let vd = v(outp) - v(outn)
let vdt = v(xdut.ta) - v(xdut.tb)
let vstep = v(vtune_src)
wrdata retune_wave.txt vd vdt vstep

* the voltage peaks over the whole run, start-up included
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
