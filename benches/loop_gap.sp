* lipclk gap: cold lock, then a gap in the reference while awake, and a power-on reset if asked

.include $ROOT/spice/lipclk_core.spice
.include $ROOT/spice/lipclk_ctrl_cosim.spice

* The gap starts in a low phase of the reference and removes gap rising edges.
* With repor=1 the host pulses por_n 200 ns after the reference returns.
.param tpor=23n tgap=1007.5n gap=4 repor=0 tend=2000n
.param missing={gap} restart={repor}
.param treturn={tgap + missing * 10n} trepor={treturn + 200n}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddc vddc 0 {vddd}

* reference: 100 MHz, 100 ps edges, 50 ohm
vref refraw 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vgate refon 0 pwl(0 1 {tgap} 1 {tgap + 100p} 0 {treturn} 0 {treturn + 100p} 1)
bgate refgated 0 v = v(refraw) * v(refon)
rref refgated ref 50

vpor por_n 0 pwl(0 0 {tpor} 0 {tpor + 100p} {vddd} {trepor} {vddd} {trepor + 100p} {vddd * (1 - restart)}
+ {trepor + 50n} {vddd * (1 - restart)} {trepor + 50.1n} {vddd})
vsleep sleep 0 0

xctrl ref por_n sleep wide preset run pump_en pfd_en clk_ready vddd 0 lipclk_ctrl_cosim
xcore ref run preset pump_en pfd_en wide clk_out vdda 0 lipclk_core
xclkbuf clk_out 0 0 vddc vddc clk_buf sky130_fd_sc_hd__clkbuf_16
cload clk_buf 0 100f

* the filter starts empty
.ic v(xcore.vctrl)=0

.save v(ref) v(por_n) v(clk_ready) v(xcore.d0b) v(xcore.d8b) v(xcore.d5b) v(xcore.vctrl) v(preset)
.tran 1n {tend}

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata gap.dat v(ref) v(por_n) v(clk_ready) v(xcore.d0b) v(xcore.d8b) v(xcore.d5b) v(xcore.vctrl) v(preset)
.endc
.end
