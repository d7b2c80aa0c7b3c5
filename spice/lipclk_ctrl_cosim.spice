* lipclk_ctrl in Icarus through d_cosim, with kit buffers at its pins
* The design is build/rtl/lipclk_ctrl.vvp (make -C tb cosim).

* tcq is the flow's flop clock-to-Q into a buf_2 from the sky130_fd_sc_hd
* Liberty (tt_025C_1v80, ss_n40C_1v60, ff_100C_1v95), picked by vddd
* because the deck sees no process name. Pass tcq for any other crossing.
.subckt lipclk_ctrl_cosim clk por_n sleep wide preset run pump_en pfd_en clk_ready vddd vssd
+ tcq={vddd < 1.71 ? 0.68n : vddd > 1.89 ? 0.21n : 0.33n}

* input receivers
xrclk clk vssd vssd vddd vddd clk_rx sky130_fd_sc_hd__buf_2
xrpor por_n vssd vssd vddd vddd por_n_rx sky130_fd_sc_hd__buf_2
xrsleep sleep vssd vssd vddd vddd sleep_rx sky130_fd_sc_hd__buf_2
xrwide wide vssd vssd vddd vddd wide_rx sky130_fd_sc_hd__buf_2

* input bridges at half supply
.model ctrl_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
ain [%vd(clk_rx vssd) %vd(por_n_rx vssd) %vd(sleep_rx vssd) %vd(wide_rx vssd)]
+ [clk_d por_n_d sleep_d wide_d] ctrl_adc

* Ports map in declaration order, inputs first. The model delay plus half of
* the bridge ramp gives tcq at the buffer inputs.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lipclk_ctrl.vvp"]
+ delay={tcq - 50p}
alogic [clk_d por_n_d sleep_d wide_d] [preset_d run_d pump_en_d pfd_en_d clk_ready_d] ctrl_logic

* output bridges and drivers
.model ctrl_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
aout [preset_d run_d pump_en_d pfd_en_d clk_ready_d] [preset_q run_q pump_en_q pfd_en_q clk_ready_q] ctrl_dac

xdpreset preset_q vssd vssd vddd vddd preset sky130_fd_sc_hd__buf_2
xdrun run_q vssd vssd vddd vddd run sky130_fd_sc_hd__buf_2
xdpump pump_en_q vssd vssd vddd vddd pump_en sky130_fd_sc_hd__buf_2
xdpfd pfd_en_q vssd vssd vddd vddd pfd_en sky130_fd_sc_hd__buf_2
xdready clk_ready_q vssd vssd vddd vddd clk_ready sky130_fd_sc_hd__buf_2
.ends
