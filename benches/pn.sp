TEKLO phase noise estimate

.include $ROOT/spice/teklo_line.sp
.include $ROOT/spice/teklo_core.sp
.include $ROOT/benches/teklo_fixture.sp
.option sparse

* charge of the 1 mV differential start, C_eq of the open end
.param ceq=125f
.param tkick=100p
.param ikick={ceq*1m/tkick}

* supplies, reference and enable
Vvcc vcc_src 0 {vdd}
Xrail_vcc vcc_src vcc bench_rail
Vvddd vddd_src 0 {vddd}
Xrail_vddd vddd_src vddd bench_rail
Xiref iref vcc_src 0 bench_iref
Vtune vtune_src 0 {vdd/2}
Rtune vtune_src vtune 1k
Ven en_in 0 {vddd}
Xdrv_en en_in en vddd 0 bench_driver

* the macro's analog part at mid-tune, as in teklo
Xcore ta tb vcc 0 vtune vbp off teklo_core
Xbias vcc 0 iref en 0 0 vbp vbn vccs off teklo_bias
Xfollower ta tb outp outn vcc vccs vbn off 0 teklo_follower
Xdetector ta tb vccs vbn det ref off 0 teklo_detector
Xcomparator det ref vcc vbn off osc_ok 0 teklo_comparator
Xwire_a ta 0 cparasitic c=3f
Xwire_b tb 0 cparasitic c=3f
Xmix_p outp 0 mixer_load
Xmix_n outn 0 mixer_load

* differential test current into the open end
Iac tb ta dc 0 ac 1

* switch that holds the pair's bases at vss for the loss run
Rhold_a xcore.xpair.ba 0 1e12
Rhold_b xcore.xpair.bb 0 1e12

* a second pair on its own bias with the collectors on AC ground
* gives the pair's short-circuit noise current into the tank
Xiref2 iref2 vcc_src 0 bench_iref
Xbias2 vcc 0 iref2 en 0 0 vbp2 vbn2 vccs2 off2 teklo_bias
Vca vcc ca2 0
Vcb vcc cb2 0
Xpair2 ca2 cb2 vbp2 off2 0 teklo_pair
Hnoise nout 0 poly(2) vca vcb 0 0.5 -0.5

* start charge once after the operating point
Ikick tb ta pulse(0 {ikick} 20p 1p 1p {tkick} 1)

* absolute temperature for kT
Btemp tk 0 V = temper + 273.15

.control
set num_threads=1

* absolute temperature
op
let kelvin = v(tk)
set kelvin = "$&kelvin"

* resonance and slope with the pair running
ac lin 501 45e9 80e9
let ytot = 1/(v(ta) - v(tb))
let btot = imag(ytot)
let npoints = length(frequency)
let k = 1
let f0 = 0
let slope = 0
while k < npoints
  if btot[k-1] < 0
    if btot[k] >= 0
      let f1 = real(frequency[k-1])
      let f2 = real(frequency[k])
      let f0 = f1 - btot[k-1]*(f2 - f1)/(btot[k] - btot[k-1])
      let slope = (btot[k] - btot[k-1])/(f2 - f1)
    end
  end
  let k = k + 1
end
if f0 = 0
  echo "error: no resonance of the loaded tank between 45 and 80 GHz"
  quit 1
end
let f0b = f0*1.001
set f0 = "$&f0"
set f0b = "$&f0b"
set slope = "$&slope"

* pair noise current at the resonance
* The input source must have an ac value, or ngspice aborts the noise analysis, so it is
* the tank's test current. The output noise does not depend on the input.
noise v(nout) iac lin 2 $f0 $f0b
setplot noise1
let inoise = onoise_spectrum[0]
set inoise = "$&inoise"

* tank loss with the pair held off, at the same frequency
alter rhold_a = 1
alter rhold_b = 1
ac lin 1 $f0 $f0
let gloss = real(1/(v(ta) - v(tb)))
set gloss = "$&gloss"
alter rhold_a = 1e12
alter rhold_b = 1e12

* tank amplitude from a short start
save v(ta) v(tb)
tran 0.2p 3n 0 0.2p
let vd = v(ta) - v(tb)
meas tran vdmax max vd from=2.5n to=3n
meas tran vdmin min vd from=2.5n to=3n
let vpeak = (vdmax - vdmin)/2

* Leeson's formula at 1 MHz offset
let boltzmann = 1.380649e-23
let kelvin = $kelvin
let f0 = $f0
let gloss = $gloss
let inoise = $inoise
let qloaded = f0/(2*gloss)*$slope
let noise_factor = 1 + inoise^2/(4*boltzmann*kelvin*gloss)
let psignal = gloss*vpeak^2/2
let offset = 1e6
let lorentz = 1 + (f0/(2*qloaded*offset))^2
let pn_1mhz_dbc = 10*log10(2*noise_factor*boltzmann*kelvin/psignal*lorentz)
let f0_ghz = f0/1e9
let gloss_ms = gloss*1000
let vpeak_mv = vpeak*1000
echo "pn_f0_ghz = $&f0_ghz"
echo "pn_gloss_ms = $&gloss_ms"
echo "pn_q_loaded = $&qloaded"
echo "pn_noise_factor = $&noise_factor"
echo "pn_tank_peak_mv = $&vpeak_mv"
echo "Leeson estimate at 1 MHz offset from the pair noise current and the loaded Q"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
.endc
.end
