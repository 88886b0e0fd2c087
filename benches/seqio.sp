TEKLO sequencer crossings, wake-up and timeout

.include $ROOT/benches/teklo_fixture.sp
.include $ROOT/spice/teklo_seqio.sp

* sequencer supply
Vddd vddd_src 0 {vddd}
Xrail vddd_src vddd bench_rail

* 100 MHz clock with rising edges at 5 ns + k x 10 ns
Vclk clk_src 0 pulse(0 {vddd} 4.975n 50p 50p 4.95n 10n)
Xclk clk_src clk vddd 0 bench_driver

* reset released at 15 ns
Vrst rst_src 0 pwl(0 0 15n 0 15.05n {vddd})
Xrst rst_src rst_n vddd 0 bench_driver

* enable at 33 ns, power-down at 120 ns, enable again at 143 ns
Vpd pd_src 0 pwl(0 {vddd} 33n {vddd} 33.05n 0 120n 0 120.05n {vddd} 143n {vddd} 143.05n 0)
Xpd pd_src pd vddd 0 bench_driver

* osc_ok at 48 ns in the first case and never in the second
Vok ok_src 0 pwl(0 0 48n 0 48.05n {vddd} 120n {vddd} 120.05n 0)
Xok ok_src osc_ok vddd 0 bench_driver

Xseq vddd 0 clk rst_n pd osc_ok bias_en ready timeout teklo_seqio

.csparam half={vddd/2}

.control
set num_threads=1
save v(pd) v(osc_ok) v(bias_en) v(ready) v(timeout)
tran 10p 500n 0 20p

* Mark every time so that a measure that did not run is seen
let t_pd_fall = -1
let t_bias_rise = -1
let t_ok_rise = -1
let t_ready_rise = -1
let t_pd_fall2 = -1
let t_timeout_rise = -1
let t_pd_rise = -1
let t_ready_fall = -1
let t_bias_fall = -1

* first case, osc_ok comes
meas tran t_pd_fall when v(pd)=$&half fall=1
meas tran t_bias_rise when v(bias_en)=$&half rise=1
meas tran t_ok_rise when v(osc_ok)=$&half rise=1
meas tran t_ready_rise when v(ready)=$&half rise=1

* pd clears ready and bias_en
meas tran t_pd_rise when v(pd)=$&half rise=1
meas tran t_ready_fall when v(ready)=$&half fall=1
meas tran t_bias_fall when v(bias_en)=$&half fall=1

* second case, osc_ok never comes
meas tran t_pd_fall2 when v(pd)=$&half fall=2
meas tran t_timeout_rise when v(timeout)=$&half rise=1
meas tran ready_late max v(ready) from=130n to=500n

let failed = 0
if t_pd_fall < 0 | t_bias_rise < 0 | t_ok_rise < 0 | t_ready_rise < 0
  echo "error: a measure of the first case did not run"
  let failed = 1
end
if t_pd_rise < 0 | t_ready_fall < 0 | t_bias_fall < 0 | t_pd_fall2 < 0 | t_timeout_rise < 0
  echo "error: a measure of the power-down or the second case did not run"
  let failed = 1
end
if t_timeout_rise < t_pd_fall2
  echo "error: timeout rose in the first case"
  let failed = 1
end
if t_ready_fall > t_pd_rise + 1n | t_bias_fall > t_pd_rise + 1n
  echo "error: pd did not clear ready and bias_en at once"
  let failed = 1
end
if ready_late > $&half
  echo "error: ready rose in the second case"
  let failed = 1
end

if failed = 0
  let bias_en_delay_ps = (t_bias_rise - t_pd_fall) * 1e12
  let ready_ns = (t_ready_rise - t_ok_rise) * 1e9
  let timeout_ns = (t_timeout_rise - t_pd_fall2) * 1e9
  echo "bias_en_delay_ps = $&bias_en_delay_ps"
  echo "ready_ns = $&ready_ns"
  echo "timeout_ns = $&timeout_ns"
end
.endc

.end
