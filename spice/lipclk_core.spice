* lipclk_core: the analog blocks of lipclk and the wire loads between them

.subckt lipclk_core ref run preset pump_en pfd_en wide clk_out vdda vssa

* input and line
xrefin ref run line_in vdda vssa refin
xline line_in vctrl run t0b t1b t2b t3b t4b t5b t6b t7b t8b d0b d5b d6b d8b vdda vssa vcdl

* detector side
xpfd d0b d8b pfd_en up upb dn dnb vdda vssa pfd
xwin d0b d8b d5b d6b pfd_en wide vdda vssa lockwin
xcp up upb dn dnb pump_en vctrl vdda vssa cp
xlf vctrl preset vdda vssa lf

* output
xcomb t1b t2b t3b t4b t5b t6b t7b t8b clk_out vdda vssa combiner

* estimated wire loads, 0.1 fF/um of metal 1 and 2
* t0b is only a load-matching output and runs nowhere
cw_line line_in vssa 5f
cw_vctrl vctrl vssa 15f
cw_d0 d0b vssa 8f
cw_d8 d8b vssa 8f
cw_d5 d5b vssa 6f
cw_d6 d6b vssa 6f
cw_t1 t1b vssa 10f
cw_t2 t2b vssa 10f
cw_t3 t3b vssa 10f
cw_t4 t4b vssa 10f
cw_t5 t5b vssa 10f
cw_t6 t6b vssa 10f
cw_t7 t7b vssa 10f
cw_t8 t8b vssa 10f
cw_up up vssa 4f
cw_upb upb vssa 4f
cw_dn dn vssa 4f
cw_dnb dnb vssa 4f
cw_out clk_out vssa 20f
.ends lipclk_core
