* lipclk combiner: eight line taps in, 400 MHz into a clkbuf_16 with 100 fF

* pn is the pull-up over pull-down delay ratio P/N of the line's stages.
* Taps follow one locked line, 4 (N + P) = 10 ns, with the t0 rising edge at toff.
.param pn=1 per=10n toff=1n tedge=300p rtap=1k
.param nd={per / 4 / (1 + pn)} pd={per / 4 * pn / (1 + pn)}
.param hodd={3 * nd + pd} heven={2 * nd + 2 * pd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* taps: rising edge, high time
vt1 t1s 0 pulse(0 {vdd} {toff + 2 * nd + 3 * pd - tedge / 2} {tedge} {tedge} {hodd - tedge} {per})
vt2 t2s 0 pulse(0 {vdd} {toff + nd + pd - tedge / 2} {tedge} {tedge} {heven - tedge} {per})
vt3 t3s 0 pulse(0 {vdd} {toff + 3 * nd + 4 * pd - tedge / 2} {tedge} {tedge} {hodd - tedge} {per})
vt4 t4s 0 pulse(0 {vdd} {toff + 2 * nd + 2 * pd - tedge / 2} {tedge} {tedge} {heven - tedge} {per})
vt5 t5s 0 pulse(0 {vdd} {toff + pd - tedge / 2} {tedge} {tedge} {hodd - tedge} {per})
vt6 t6s 0 pulse(0 {vdd} {toff + 3 * nd + 3 * pd - tedge / 2} {tedge} {tedge} {heven - tedge} {per})
vt7 t7s 0 pulse(0 {vdd} {toff + nd + 2 * pd - tedge / 2} {tedge} {tedge} {hodd - tedge} {per})
vt8 t8s 0 pulse(0 {vdd} {toff - tedge / 2} {tedge} {tedge} {heven - tedge} {per})
rt1 t1s t1b {rtap}
rt2 t2s t2b {rtap}
rt3 t3s t3b {rtap}
rt4 t4s t4b {rtap}
rt5 t5s t5b {rtap}
rt6 t6s t6b {rtap}
rt7 t7s t7b {rtap}
rt8 t8s t8b {rtap}

xcomb t1b t2b t3b t4b t5b t6b t7b t8b clk_out vdda 0 combiner

* estimated wire load, then the clock buffer on the digital supply
cwire clk_out 0 10f
xbuf clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_16
cload clk_buf 0 100f

.save v(vdda) v(vddd) v(clk_out) i(vdda) i(vddd)
.tran 10p 64n

.control
run
meas tran supply find v(vdda) at=1n
let half = supply / 2

* 17 rising and 16 falling edges of clk_out over four reference cycles from 21 ns
let rises = vector(17)
let falls = vector(16)
let k = 0
while k < 17
  let edge = -1
  let count = k + 1
  meas tran edge when v(clk_out)=$&half rise=$&count td=21n
  let rises[k] = edge
  let k = k + 1
end
let k = 0
while k < 16
  let edge = -1
  let count = k + 1
  meas tran edge when v(clk_out)=$&half fall=$&count td=21n
  let falls[k] = edge
  let k = k + 1
end

* every falling edge must sit between its two rising edges
let order = 1
let k = 0
while k < 16
  if falls[k] le rises[k]
    let order = 0
  end
  if falls[k] ge rises[k + 1]
    let order = 0
  end
  let k = k + 1
end

* each of the four output periods averaged over the four cycles
let slot = vector(4) * 0
let high = 0
let j = 0
while j < 16
  let slot[j % 4] = slot[j % 4] + (rises[j + 1] - rises[j]) / 4
  let high = high + (falls[j] - rises[j]) / 16
  let j = j + 1
end
let worst = 0
let j = 0
while j < 4
  let dev = abs(slot[j] - 2.5n)
  if dev gt worst
    let worst = dev
  end
  let j = j + 1
end

let span = rises[16] - rises[0]
let fout_mhz = 16 / span / 1e6
let duty_pct = 100 * high / (span / 16)
let period_dev_ps = worst * 1e12

* supply power over the same four cycles
meas tran digital find v(vddd) at=1n
meas tran analog_current avg i(vdda) from=21n to=61n
meas tran digital_current avg i(vddd) from=21n to=61n
let comb_power_uw = -analog_current * supply * 1e6
let clkbuf_power_uw = -digital_current * digital * 1e6

if order
  echo "fout_mhz = $&fout_mhz"
  echo "duty_pct = $&duty_pct"
  echo "period_dev_ps = $&period_dev_ps"
  echo "comb_power_uw = $&comb_power_uw"
  echo "clkbuf_power_uw = $&clkbuf_power_uw"
else
  echo "combiner: clk_out edges out of order, no figures"
end
.endc
.end
