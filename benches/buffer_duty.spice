buffer output duty from a ring-like source at three frequencies
.option method=trap
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* ring output as measured at band 8, vctrl 0.85 V, tt: 46 % duty, edges 0.27 and 0.17 of a period
vring drive 0 dc 0 pulse(0 {vdd} 0.2n 261p 164p 223p 0.9656n)
rring drive ringout 300
cring ringout vss 20f

xbuffer vdd vss ringout clk buffer

* clock root, then the retimer, divider and fcount inputs
croot clk vss 200f
cinputs clk vss 60f


.control
set num_threads=1
let half = supply/2
compose periods values 1.8182e-9 1.0356e-9 0.9091e-9
let duty = vector(3)
let drift = vector(3)
let point = 0
while point < 3
  let period = periods[point]
  let rise = 0.27*period
  let fall = 0.17*period
  let width = 0.46*period - (rise + fall)/2
  alter @vring[pulse] = [ 0 $&supply 0.2n $&rise $&fall $&width $&period ]
  let tend = 70*period
  let step = period/100
  tran $&step $&tend 0 $&step

  * ten periods at the end, and the ten before them to show the coupling has settled
  let late = tend - 21*period
  let early = tend - 41*period
  meas tran late_rise when v(clk)=$&half rise=1 td=$&late
  meas tran late_end when v(clk)=$&half rise=11 td=$&late
  meas tran late_fall when v(clk)=$&half fall=10 td=$&late_rise
  meas tran early_rise when v(clk)=$&half rise=1 td=$&early
  meas tran early_end when v(clk)=$&half rise=11 td=$&early
  meas tran early_fall when v(clk)=$&half fall=10 td=$&early_rise
  let measured = late_end - late_rise
  let duty[point] = 100*((late_fall - late_rise)/(measured/10) - 9)
  let before = 100*((early_fall - early_rise)/((early_end - early_rise)/10) - 9)
  let drift[point] = duty[point] - before
  let f = 10e-6/measured
  let d = duty[point]
  echo "period $&period f_mhz $&f duty $&d"
  destroy all
  let point = point + 1
end

* a failed measure leaves no vector, so the lines above stop the run before here
let duty_550_pct = duty[0]
let duty_965_pct = duty[1]
let duty_1100_pct = duty[2]
let worst = 0
let point = 0
while point < 3
  if abs(duty[point] - 50) > abs(duty[worst] - 50)
    let worst = point
  end
  let point = point + 1
end
let duty_pct = duty[worst]
let settle_pct = vecmax(abs(drift))
echo "duty_pct = $&duty_pct"
echo "duty_550_pct = $&duty_550_pct"
echo "duty_965_pct = $&duty_965_pct"
echo "duty_1100_pct = $&duty_1100_pct"
echo "duty_settle_pct = $&settle_pct"
.endc
.end
