* Divider chain from a tap buffer

* power each block on its own supply
Vbuffer vbuffer 0 {vdd}
Vdivider vdivider 0 {vdd}
Vload vload 0 {vdd}

* drive a ring tap, 0 to 0.5 V with 30 ps edges through 300 ohm
Vtap tap 0 pulse(0 0.5 0 30p 30p 70p 200p)
Rtap tap in 300

Xfeed vbuffer 0 in ck clkbuf
Xdut vdivider 0 ck div8 i ib q qb divider

* load with detector and control logic inputs
.subckt unit_inverter VDD VSS A
Nn Y A VSS VSS nmos_lvt l=20n nfin=2
Np Y A VDD VDD pmos_lvt l=20n nfin=2
.ends unit_inverter
Xi1 vload 0 i unit_inverter
Xi2 vload 0 i unit_inverter
Xq1 vload 0 q unit_inverter
Xq2 vload 0 q unit_inverter
Xd1 vload 0 div8 unit_inverter
Cwi i 0 1f
Cwq q 0 1f
Cwd div8 0 1f
Cwib ib 0 0.3f
Cwqb qb 0 0.3f

* set the start state
* Start from these values without an operating point, which fails on the floating
* TSPC nodes at ff.
.ic v(xdut.xdiv2.state)=0 v(xdut.xdiv4.state)=0 v(xdut.xdiv8.state)=0
.ic v(xdut.xquadrature.master)={vdd} v(xdut.xquadrature.slave)=0
.csparam half={vdd/2}
.csparam supply={vdd}

.option method=trap
.control

* Measure after 10 ns, once the coupling bias of the tap buffer has settled.
let settle = 10e-9

foreach g 2 4 5 6
  let period = 1e-9/$g
  let width = period/2 - 30e-12
  alter @vtap[pulse] = [ 0 0.5 0 30p 30p $&width $&period ]
  let stop = settle + 40*period
  tran 1p $&stop uic

  * find one output period and its edges
  meas tran i_rise1 when v(i)=half rise=1 td=$&settle
  meas tran i_rise2 when v(i)=half rise=2 td=$&settle
  meas tran i_fall when v(i)=half fall=1 td=$&i_rise1
  meas tran q_rise1 when v(q)=half rise=1 td=$&i_rise1
  meas tran q_rise2 when v(q)=half rise=1 td=$&i_rise2
  meas tran q_fall when v(q)=half fall=1 td=$&q_rise1
  meas tran div8_rise1 when v(div8)=half rise=1 td=$&i_rise1
  meas tran div8_rise2 when v(div8)=half rise=3 td=$&i_rise1

  * report frequency, quadrature and duty
  let out_period = i_rise2 - i_rise1
  let out_frequency = 1e-6/out_period
  let div8_frequency = 2e-6/(div8_rise2 - div8_rise1)
  let iq_delay = 360*(q_rise1 - i_rise1)/out_period
  let duty_i = 100*(i_fall - i_rise1)/out_period
  let duty_q = 100*(q_fall - q_rise1)/(q_rise2 - q_rise1)
  echo "fout_{$g}ghz_mhz = $&out_frequency"
  echo "div8_{$g}ghz_mhz = $&div8_frequency"
  echo "iq_delay_{$g}ghz_deg = $&iq_delay"
  echo "duty_i_{$g}ghz_pct = $&duty_i"
  echo "duty_q_{$g}ghz_pct = $&duty_q"

  * average the power over that period
  meas tran divider_current avg i(vdivider) from=$&i_rise1 to=$&i_rise2
  meas tran buffer_current avg i(vbuffer) from=$&i_rise1 to=$&i_rise2
  let divider_power = -1e6*divider_current*supply
  let buffer_power = -1e6*buffer_current*supply
  echo "divider_power_{$g}ghz_uw = $&divider_power"
  echo "clkbuf_feed_power_{$g}ghz_uw = $&buffer_power"
end
.endc
.end
