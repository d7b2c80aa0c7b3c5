# Model extraction: sleep leakage runs that never settled

## What failed

The first pump deck of the model extraction held vctrl with a source and put the stopped line (refin and the extracted vcdl, run low) on it, as in sleep. At slow its first leakage point gave 50 pA, against a few femtoamperes at every other point. The held current in that run swung between +1.8 nA and -1.8 nA from one time step to the next for the whole 200 ns, and the mean of the swings was the 50 pA.

## Cause

Two things came together. With gmin and abstol lowered to 1e-15 (as the cp bench does for its leakage), the operating point of the first point failed and ngspice fell back to a transient operating point, which leaves the off nodes of the sleeping pump far from their equilibrium. At -40 C those nodes move at femtoamperes, so they relax over microseconds, far longer than the run. The source sat directly on the filter and the line's gates, and the trapezoidal rule let the held current ring from step to step.

## Fix

- The line's load on vctrl is now its 20 starving and branch gates (W 3, L 2) with their drains at 0 V, as the line holds them in sleep. The kit's models carry no gate current, so the copies leak exactly as the line does, and the operating point no longer has the stopped line to solve.
- vctrl is held through 10 ohm during the leakage runs, which stops the ringing.
- The leakage runs raise the iteration limits (itl1=1000, gminsteps=40, srcsteps=40). With them no operating point fell back to a transient one at any corner, where five of ten had at slow in a hand-run copy without them.
- model/extract.py fails a leakage point whose two halves of the 150 to 200 ns window differ by more than 0.1 pA plus 10%, or whose current spreads by more than 2 pA plus its mean, and fails any deck whose log has a transient operating point.

After the fix the slow corner reads between -1.8 fA and +0.5 fA over the table (`signoff sim signoff/lipclk.toml model --corner slow`), the same femtoampere level as the cp bench. At tt and slow the sign of such currents is set by the gmin floor, see pump-sleep-leakage.md.

The cp bench reads its sleep leakage the same way, without the raised iteration limits. At slow it gives 24.0 pA at its middle point (0.735 V) and femtoamperes at its other two (`signoff sim signoff/lipclk.toml cp --corner slow`). The model's pump deck reads 0.8 fA at the same vctrl and corner, with every operating point settled, so the cp bench's 24 pA is most likely a point that started from a transient operating point. The cp bench was not changed, and its sleep_leakage_size row is met either way.

## Slow corner after the floor moved

With the line's floor now judged by t8's full swing, the leakage grid at slow starts at 0.8625 V instead of 0.850 V. Under `signoff sim signoff/lipclk.toml model --corner slow` the second leakage point then fell back to a transient operating point, and the extraction stopped. Raising gminsteps and srcsteps from 40 to 100 did not help, although the same deck run by hand with `ngspice -b pump.sp` in the run folder found every operating point.

The two runs differ in the init file. The sign-off points SPICE_USERINIT_DIR at a .spiceinit that sets ngbehavior=hsa, and a hand run reads none. With that file the hand run fails the same way, and spice3 gmin stepping is what fails. Turning gmin stepping off (gminsteps=0) and leaving source stepping (srcsteps=200, itl1=5000) to find each point fixed that grid, but after the pump's up floor was added the third slow point failed source stepping too. The leakage runs now keep ngspice's dynamic gmin stepping (the default gminsteps) and give source stepping 500 steps with itl1=5000. With the init file, every point of the slow, tt and fast pump decks of that build then converged without a transient operating point, and so did the slow deck from before the up floor.
