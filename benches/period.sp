* lipclk period: the loop started near lock, output periods and static phase error under mismatch

.include $ROOT/spice/lipclk_core.spice

* vctrl0 sits about 22 mV under the tt lock point, since the line's start kicks vctrl up through
* its gates, so a mismatch sample settles before the 8 measured periods that end the run.
* With no maximum step it runs as the loop bench does.
.param vctrl0=0.852 tstart=22n tend=200n tstep=1n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddc vddc 0 {vddd}

* reference: 100 MHz, 100 ps edges, 50 ohm
vref refraw 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refraw ref 50

* controls as the controller gives them: run and pump_en on a rising edge, pfd_en on the falling edge after
vrun run_in 0 pwl(0 0 {tstart} 0 {tstart + 100p} {vddd})
vpfd pfd_in 0 pwl(0 0 {tstart + 5n} 0 {tstart + 5.1n} {vddd})
vpre preset_in 0 0
xbrun run_in 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbpump run_in 0 0 vddd vddd pump_en sky130_fd_sc_hd__buf_2
xbpfd pfd_in 0 0 vddd vddd pfd_en sky130_fd_sc_hd__buf_2
xbpre preset_in 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2

xcore ref run preset pump_en pfd_en wide clk_out vdda 0 lipclk_core
xclkbuf clk_out 0 0 vddc vddc clk_buf sky130_fd_sc_hd__clkbuf_16
cload clk_buf 0 100f

.ic v(xcore.vctrl)={vctrl0}

.save v(clk_buf) v(xcore.d0b) v(xcore.d8b) v(xcore.vctrl) v(wide)
.tran {tstep} {tend}

.control
run
set wr_singlescale
set wr_vecnames
wrdata period.dat v(clk_buf) v(xcore.d0b) v(xcore.d8b) v(xcore.vctrl) v(wide)
.endc
.end
