* Reference buffer from a 50 ohm source

* power each block on its own supply
Vref vref 0 {vdd}
Vload vload 0 {vdd}

* drive the reference, full swing with 30 ps edges through 50 ohm
Vsource source 0 pulse(0 {vdd} 0 30p 30p 1570p 3200p)
Rsource source in 50

Xdut vref 0 in out refbuf

* load with the REF inputs of pdvi and fd
.subckt unit_inverter VDD VSS A
Nn Y A VSS VSS nmos_lvt l=20n nfin=2
Np Y A VDD VDD pmos_lvt l=20n nfin=2
.ends unit_inverter
Xpd vload 0 out unit_inverter
Xfd vload 0 out unit_inverter
Cwire out 0 1f

.csparam half={vdd/2}
.csparam supply={vdd}
.option method=trap
.control
foreach mhz 250 312.5
  let period = 1e-6/$mhz
  let width = period/2 - 30e-12
  let level = supply
  alter @vsource[pulse] = [ 0 $&level 0 30p 30p $&width $&period ]
  let stop = 3*period
  tran 1p $&stop

  * measure delay, duty and power
  meas tran in_rise when v(in)=half rise=2
  meas tran in_fall when v(in)=half fall=2
  meas tran out_rise when v(out)=half rise=2
  meas tran out_fall when v(out)=half fall=2
  meas tran out_rise2 when v(out)=half rise=3
  meas tran supply_current avg i(vref) from=$&out_rise to=$&out_rise2
  let delay_rise = 1e12*(out_rise - in_rise)
  let delay_fall = 1e12*(out_fall - in_fall)
  let duty = 100*(out_fall - out_rise)/(out_rise2 - out_rise)
  let power = -1e6*supply_current*supply
  echo "refbuf_delay_rise_{$mhz}mhz_ps = $&delay_rise"
  echo "refbuf_delay_fall_{$mhz}mhz_ps = $&delay_fall"
  echo "refbuf_duty_{$mhz}mhz_pct = $&duty"
  echo "refbuf_power_{$mhz}mhz_uw = $&power"
end
.endc
.end
