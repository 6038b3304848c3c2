* Quadrature divider from the last TSPC stage

* power each block on its own supply
Vfeed vfeed 0 {vdd}
Vdut vdut 0 {vdd}
Vload vload 0 {vdd}

* drive DIV4 through 500 ohm into the last TSPC stage, which gives DIV8
Vdiv4 div4 0 pulse(0 {vdd} 0 30p 30p 770p 1600p)
Rdiv4 div4 ck4 500
Xfeed vfeed 0 ck4 div8 div8_bar tspc_div2

Xdut vdut 0 div8 i ib q qb ms_div2

* load I and Q with two detector inputs, DIV8 with one flip-flop input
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
* TSPC node at ff.
.ic v(xfeed.state)=0 v(xdut.master)={vdd} v(xdut.slave)=0
.csparam half={vdd/2}
.csparam supply={vdd}

.option method=trap
.control
foreach mhz 250 500 625 750
  let period = 0.5e-6/$mhz
  let width = period/2 - 30e-12
  let level = supply
  alter @vdiv4[pulse] = [ 0 $&level 0 30p 30p $&width $&period ]
  let stop = 12*period
  tran 1p $&stop uic

  * find one output period and its edges
  meas tran i_rise1 when v(i)=half rise=2
  meas tran i_rise2 when v(i)=half rise=3
  meas tran i_fall when v(i)=half fall=1 td=$&i_rise1
  meas tran q_rise1 when v(q)=half rise=1 td=$&i_rise1
  meas tran q_rise2 when v(q)=half rise=1 td=$&i_rise2
  meas tran q_fall when v(q)=half fall=1 td=$&q_rise1
  let out_period = i_rise2 - i_rise1

  * find the complement edges just before
  let i_window = i_rise1 - out_period/8
  let q_window = q_rise1 - out_period/8
  meas tran ib_fall when v(ib)=half fall=1 td=$&i_window
  meas tran qb_fall when v(qb)=half fall=1 td=$&q_window

  * report quadrature, duty, skew and power
  meas tran supply_current avg i(vdut) from=$&i_rise1 to=$&i_rise2
  let iq_delay = 360*(q_rise1 - i_rise1)/out_period
  let duty_i = 100*(i_fall - i_rise1)/out_period
  let duty_q = 100*(q_fall - q_rise1)/(q_rise2 - q_rise1)
  let skew_i = 1e12*(i_rise1 - ib_fall)
  let skew_q = 1e12*(q_rise1 - qb_fall)
  let power = -1e6*supply_current*supply
  echo "ms_iq_delay_{$mhz}mhz_deg = $&iq_delay"
  echo "ms_duty_i_{$mhz}mhz_pct = $&duty_i"
  echo "ms_duty_q_{$mhz}mhz_pct = $&duty_q"
  echo "ms_skew_i_ib_{$mhz}mhz_ps = $&skew_i"
  echo "ms_skew_q_qb_{$mhz}mhz_ps = $&skew_q"
  echo "ms_power_{$mhz}mhz_uw = $&power"
end
.endc
.end
