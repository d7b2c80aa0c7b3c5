* lipclk loop: cold lock from power-on reset, 20 us sleep, wake and relock

.include $ROOT/spice/lipclk_core.spice
.include $ROOT/spice/lipclk_ctrl_cosim.spice

* event times; sleep follows clk_ready, or tlate if the loop never locks
* the reference runs on for tref_off into the sleep, then stops on a falling edge
* the reference restarts in a low phase, so gating it makes no edge
* the run ends 338 ns after wake, room for a relock at its 300 ns limit
.param tpor=23n tlate=1000n tref_off=1.2u tref_on=21407.5n twake=21502n tend=21840n

* vdrop lowers the held vctrl by that much during the sleep, as a leak would (harmonic wake)
.param vdrop=0 idrop={vdrop * 2.6p / 10u}

* vheld at 0 V or above holds vctrl there through 1 kohm from thold until the wake (low wake)
.param vheld=-1 thold=3u
.param holding={vheld >= 0 ? 1 : 0} heldlevel={max(vheld, 0)}

* supplies: the clock buffer has its own source for its power figure
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddc vddc 0 {vddd}

* reference: 100 MHz, 100 ps edges, 50 ohm
* the first source ends its pulses after the latest stop the firmware can make (tlate, then
* tref_off), and the second resumes on the same 10 ns grid at the first rising edge after
* tref_on: a pulse source that runs on under the gate sets breakpoints at every edge, and
* held the step near 0.4 ns through the whole sleep (45 thousand of 97 thousand points)
.param nref={int((tlate + tref_off) / 10n) + 10} tref_resume={10n * (int(tref_on / 10n) + 1)}
vref refraw refresume pulse(0 {vdd} 0 100p 100p 4.9n 10n {nref})
vresume refresume 0 pulse(0 {vdd} {tref_resume} 100p 100p 4.9n 10n)
bgate refgated 0 v = v(refraw) * (1 - v(ref_stop) / {vddd})
rref refgated ref 50

vpor por_n 0 pwl(0 0 {tpor} 0 {tpor + 100p} {vddd})

* firmware: raises sleep 16 reference cycles after clk_ready, stops the reference at the
* first falling edge tref_off after that, restarts it at tref_on and wakes the macro at twake
vlate late_a 0 pwl(0 0 {tlate} 0 {tlate + 100p} {vdd})
vwake wake_a 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})
vrefon refon_a 0 pwl(0 0 {tref_on} 0 {tref_on + 100p} {vdd})
.model fw_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model fw_dac dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model fw_ff d_dff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=1p fall_delay=1p)
.model fw_gate d_or(rise_delay=1p fall_delay=1p)
.model fw_hold d_buffer(rise_delay={max(tref_off, 1p)} fall_delay=1p)
.model fw_inv d_inverter(rise_delay=1p fall_delay=1p)
afwin [ref clk_ready late_a wake_a refon_a 0] [fw_clk fw_r0 fw_late fw_wake fw_refon fw_zero] fw_adc
afwclkb fw_clk fw_clkb fw_inv
afwone fw_zero fw_one fw_inv
afw1 fw_r0 fw_clk fw_zero fw_zero fw_r1 fw_n1 fw_ff
afw2 fw_r1 fw_clk fw_zero fw_zero fw_r2 fw_n2 fw_ff
afw3 fw_r2 fw_clk fw_zero fw_zero fw_r3 fw_n3 fw_ff
afw4 fw_r3 fw_clk fw_zero fw_zero fw_r4 fw_n4 fw_ff
afw5 fw_r4 fw_clk fw_zero fw_zero fw_r5 fw_n5 fw_ff
afw6 fw_r5 fw_clk fw_zero fw_zero fw_r6 fw_n6 fw_ff
afw7 fw_r6 fw_clk fw_zero fw_zero fw_r7 fw_n7 fw_ff
afw8 fw_r7 fw_clk fw_zero fw_zero fw_r8 fw_n8 fw_ff
afw9 fw_r8 fw_clk fw_zero fw_zero fw_r9 fw_n9 fw_ff
afw10 fw_r9 fw_clk fw_zero fw_zero fw_r10 fw_n10 fw_ff
afw11 fw_r10 fw_clk fw_zero fw_zero fw_r11 fw_n11 fw_ff
afw12 fw_r11 fw_clk fw_zero fw_zero fw_r12 fw_n12 fw_ff
afw13 fw_r12 fw_clk fw_zero fw_zero fw_r13 fw_n13 fw_ff
afw14 fw_r13 fw_clk fw_zero fw_zero fw_r14 fw_n14 fw_ff
afw15 fw_r14 fw_clk fw_zero fw_zero fw_r15 fw_n15 fw_ff
afw16 fw_r15 fw_clk fw_zero fw_zero fw_r16 fw_n16 fw_ff
afwgo [fw_r16 fw_late] fw_go fw_gate
afwsleep fw_one fw_go fw_zero fw_wake fw_sleep fw_sleepb fw_ff
afwoff fw_sleep fw_off fw_hold
afwstop fw_off fw_clkb fw_zero fw_refon fw_stop fw_stopb fw_ff
afwout [fw_sleep fw_stop] [sleep ref_stop] fw_dac

xctrl ref por_n sleep wide preset run pump_en pfd_en clk_ready vddd 0 lipclk_ctrl_cosim
xcore ref run preset pump_en pfd_en wide clk_out vdda 0 lipclk_core
xclkbuf clk_out 0 0 vddc vddc clk_buf sky130_fd_sc_hd__clkbuf_16
cload clk_buf 0 100f

* the filter starts empty
.ic v(xcore.vctrl)=0

isleep xcore.vctrl 0 pwl(0 0 3u 0 3.01u {idrop} 13u {idrop} 13.01u 0)
vholdwin holdwin 0 pwl(0 0 {thold} 0 {thold + 1n} {holding} {twake} {holding} {twake + 100p} 0)
bhold xcore.vctrl 0 i = v(holdwin) * (v(xcore.vctrl) - {heldlevel}) * 1m

.save v(ref) v(ref_stop) v(por_n) v(sleep) v(clk_ready) v(clk_buf) v(xcore.d0b) v(xcore.d8b)
+ v(xcore.line_in) v(xcore.vctrl) i(vdda) i(vddc)
* the step may grow to 10 ns in the quiet sleep; edges and events still set their own
.tran 1n {tend} 0 10n

.control
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which doubled the time points here; the analog default is kept
set xtrtol=7
run
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(por_n) v(sleep) v(clk_ready) v(clk_buf) v(xcore.d0b) v(xcore.d8b) v(xcore.line_in) v(xcore.vctrl) i(vdda) i(vddc)
.endc
.end
