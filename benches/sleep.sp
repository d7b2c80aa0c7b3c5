* lipclk sleep: supply current of each analog block in sleep, reference running

* Each block of lipclk_core sits on its own supply here, wired as in spice/lipclk_core.spice,
* so its share of the power-down current can be read apart. vctrl floats on the filter
* at a typical lock point.
.param vhold=0.85

vrefin vdd_refin 0 {vdd}
vline vdd_line 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vwin vdd_win 0 {vdd}
vcp vdd_cp 0 {vdd}
vlf vdd_lf 0 {vdd}
vcomb vdd_comb 0 {vdd}
vddd vddd 0 {vddd}

* reference: 100 MHz, 100 ps edges, 50 ohm, running through the sleep
vref refraw 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refraw ref 50

* controller outputs in sleep, through kit buffers
xbrun 0 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbpump 0 0 0 vddd vddd pump_en sky130_fd_sc_hd__buf_2
xbpfd 0 0 0 vddd vddd pfd_en sky130_fd_sc_hd__buf_2
xbpre 0 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2

* blocks
xrefin ref run line_in vdd_refin 0 refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdd_line 0 vcdl
xpfd d0b d8b pfd_en up upb dn dnb vdd_pfd 0 pfd
xwin d0b d8b d5b d6b pfd_en wide vdd_win 0 lockwin
xcp up upb dn dnb pump_en vctrl vdd_cp 0 cp
xlf vctrl preset vdd_lf 0 lf
xcomb t1b t2b t3b t4b t5b t6b t7b t8b clk_out vdd_comb 0 combiner

* the clock buffer on the digital supply
xclkbuf clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_16
cload clk_buf 0 100f

.ic v(vctrl)={vhold}

.save i(vrefin) i(vline) i(vpfd) i(vwin) i(vcp) i(vlf) i(vcomb) v(vctrl) v(line_in)
.tran 1n 2u

.control
run

* currents after the blocks have settled
meas tran irefin avg i(vrefin) from=1u to=2u
meas tran iline avg i(vline) from=1u to=2u
meas tran ipfd avg i(vpfd) from=1u to=2u
meas tran iwin avg i(vwin) from=1u to=2u
meas tran icp avg i(vcp) from=1u to=2u
meas tran ilf avg i(vlf) from=1u to=2u
meas tran icomb avg i(vcomb) from=1u to=2u
meas tran line_in_swing pp v(line_in) from=1u to=2u

let refin_ua = -irefin*1e6
let vcdl_ua = -iline*1e6
let pfd_ua = -ipfd*1e6
let lockwin_ua = -iwin*1e6
let cp_ua = -icp*1e6
let lf_ua = -ilf*1e6
let combiner_ua = -icomb*1e6
let total_ua = refin_ua + vcdl_ua + pfd_ua + lockwin_ua + cp_ua + lf_ua + combiner_ua
let line_in_swing_v = line_in_swing
echo "refin_ua = $&refin_ua"
echo "vcdl_ua = $&vcdl_ua"
echo "pfd_ua = $&pfd_ua"
echo "lockwin_ua = $&lockwin_ua"
echo "cp_ua = $&cp_ua"
echo "lf_ua = $&lf_ua"
echo "combiner_ua = $&combiner_ua"
echo "total_ua = $&total_ua"
echo "line_in_swing_v = $&line_in_swing_v"
.endc
.end
