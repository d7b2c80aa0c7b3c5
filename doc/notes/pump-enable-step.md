# Vctrl step when the pump is disabled

The loop showed vctrl falling by 5.9 mV at tt when sleep began and coming back on wake. The cp bench now measures the pump's own share, with vctrl floating on the filter and the line's gate load, en falling at 100 ns and rising again at 350 ns, and no detector edges. It read vctrl_step_mv = +6.4 and vctrl_return_mv = +0.1 at tt (`signoff sim signoff/lipclk.toml cp --corner tt`), so the pump pushes vctrl up while the line pulls it down by more.

The charge through the output cascodes was small (0.67 fC up and 0.77 fC down over the step, a hand-run deck in build/explore with only cp and lf, vctrl floating from 0.82 V). The step comes from the replica gates on vctrl. When en falls, vbp is pulled to VDD and the replica's source rises once its enable opens, so the two W 2 L 2 copies and the quarter copies go from inversion to off. The inversion charge they give up lands on vctrl: +8.1 mV at tt, +6.0 mV at slow and +10.7 mV at fast on 2 pF.

An NMOS charge dummy on vctrl (M39, W 3 L 2) with its source and drain on en takes that charge back. While en is high its channel is off, and when en falls it inverts. The same deck gave -0.13 mV at tt, +0.02 mV at slow and -0.28 mV at fast. One W 2 L 2 dummy left +2.7 mV and two left -2.7 mV at tt.
