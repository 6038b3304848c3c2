* TSPC divide-by-2 over its input range

* power each block on its own supply
Vbuffer vbuffer 0 {vdd}
Vdut vdut 0 {vdd}
Vload vload 0 {vdd}

* drive a ring tap through a tap buffer, as the first stage sees it
Vtap tap 0 pulse(0 0.5 0 30p 30p 70p 200p)
Rtap tap in 300
Xfeed vbuffer 0 in ck clkbuf

Xdut vdut 0 ck q qb tspc_div2

* load with the next stage
Xnext vload 0 q q2 q2_bar tspc_div2

* set the start state
* Start from these values without an operating point, which fails on the floating
* TSPC nodes at ff.
.ic v(xdut.state)=0 v(xnext.state)=0
.csparam half={vdd/2}
.csparam supply={vdd}
.option method=trap
.control

* Measure after 10 ns, once the coupling bias of the tap buffer has settled.
let settle = 10e-9

foreach g 0.5 1 1.25 2 2.5 4 5 6 8
  let period = 1e-9/$g
  let width = period/2 - 30e-12
  alter @vtap[pulse] = [ 0 0.5 0 30p 30p $&width $&period ]
  let stop = settle + 8*period
  tran 1p $&stop uic

  * count two output periods against four clock periods
  meas tran q_rise1 when v(q)=half rise=1 td=$&settle
  meas tran q_rise2 when v(q)=half rise=3 td=$&settle
  meas tran q_fall when v(q)=half fall=1 td=$&q_rise1
  meas tran ck_rise1 when v(ck)=half rise=1 td=$&q_rise1
  meas tran ck_rise2 when v(ck)=half rise=5 td=$&q_rise1

  * report ratio, duty and power
  meas tran supply_current avg i(vdut) from=$&q_rise1 to=$&q_rise2
  let ratio = 2*(q_rise2 - q_rise1)/(ck_rise2 - ck_rise1)
  let duty = 100*(q_fall - q_rise1)/((q_rise2 - q_rise1)/2)
  let power = -1e6*supply_current*supply
  echo "tspc_ratio_{$g}ghz = $&ratio"
  echo "tspc_duty_{$g}ghz_pct = $&duty"
  echo "tspc_power_{$g}ghz_uw = $&power"
end
.endc
.end
