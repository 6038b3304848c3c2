* Tap buffer from a ring-like source

Vbuffer vbuffer 0 {vdd}

* drive a ring tap, 0 to 0.5 V with 30 ps edges through 300 ohm
Vtap tap 0 pulse(0 0.5 0 30p 30p 70p 200p)
Rtap tap in 300

Xdut vbuffer 0 in out clkbuf
Cload out 0 10f

.csparam half={vdd/2}
.csparam supply={vdd}
.option method=trap
.control

* Measure after 10 ns, once the coupling bias has settled from the operating point.
let settle = 10e-9

* measure delay, duty and power over the band
foreach g 4 5 6
  let period = 1e-9/$g
  let width = period/2 - 30e-12
  alter @vtap[pulse] = [ 0 0.5 0 30p 30p $&width $&period ]
  let stop = settle + 3*period
  tran 1p $&stop
  meas tran in_rise when v(in)=0.25 rise=1 td=$&settle
  meas tran in_fall when v(in)=0.25 fall=1 td=$&in_rise
  meas tran out_rise when v(out)=half rise=1 td=$&in_rise
  meas tran out_fall when v(out)=half fall=1 td=$&in_fall
  meas tran out_rise2 when v(out)=half rise=2 td=$&in_rise
  meas tran supply_current avg i(vbuffer) from=$&out_rise to=$&out_rise2
  let delay_rise = 1e12*(out_rise - in_rise)
  let delay_fall = 1e12*(out_fall - in_fall)
  let duty = 100*(out_fall - out_rise)/(out_rise2 - out_rise)
  let power = -1e6*supply_current*supply
  echo "clkbuf_delay_rise_{$g}ghz_ps = $&delay_rise"
  echo "clkbuf_delay_fall_{$g}ghz_ps = $&delay_fall"
  echo "clkbuf_duty_{$g}ghz_pct = $&duty"
  echo "clkbuf_power_{$g}ghz_uw = $&power"
end

* integrate the input charge over one rising edge at 5 GHz
alter @vtap[pulse] = [ 0 0.5 0 30p 30p 70p 200p ]
let stop = settle + 0.6e-9
tran 1p $&stop
meas tran in_rise when v(in)=0.25 rise=1 td=$&settle
let edge_start = in_rise - 40e-12
let edge_stop = in_rise + 60e-12
meas tran input_charge integ i(vtap) from=$&edge_start to=$&edge_stop
let input_cap = -1e15*input_charge/0.5
echo "clkbuf_input_cap_ff = $&input_cap"

* vary the tap level as VRING would at 5 GHz
foreach level 0.45 0.6
  alter @vtap[pulse] = [ 0 $level 0 30p 30p 70p 200p ]
  tran 1p $&stop
  meas tran out_rise when v(out)=half rise=1 td=$&settle
  meas tran out_fall when v(out)=half fall=1 td=$&out_rise
  meas tran out_rise2 when v(out)=half rise=2 td=$&settle
  let duty = 100*(out_fall - out_rise)/(out_rise2 - out_rise)
  echo "clkbuf_duty_{$level}v_pct = $&duty"
end

* estimate the rising delay sigma at 5 GHz
* Shift each device by 15 mV, the sigma of one fin, and scale its delay change by 1/sqrt(nfin).
alter @vtap[pulse] = [ 0 0.5 0 30p 30p 70p 200p ]
tran 1p $&stop
meas tran in_rise when v(in)=0.25 rise=1 td=$&settle
meas tran out_rise when v(out)=half rise=1 td=$&in_rise
let nominal = out_rise - in_rise
set nominal_delay = "$&nominal"
set variance = 0
foreach device nn1 np1 nn2 np2
  alter @n.xdut.{$device}[delvtrand] = 0.015
  tran 1p $&stop
  meas tran in_rise when v(in)=0.25 rise=1 td=$&settle
  meas tran out_rise when v(out)=half rise=1 td=$&in_rise
  alter @n.xdut.{$device}[delvtrand] = 0
  let fins = @n.xdut.{$device}[nfin]
  let share = 1e12*(out_rise - in_rise - $nominal_delay)/sqrt(fins)
  let variance = $variance + share*share
  set variance = "$&variance"
  echo "clkbuf_sigma_share_{$device}_ps = $&share"
end
let sigma = sqrt($variance)
echo "clkbuf_delay_sigma_ps = $&sigma"
.endc
.end
