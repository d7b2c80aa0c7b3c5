# Combiner: unequal output periods from XOR input order

The combiner ORs two four-input XOR trees. Group A takes the taps at 0, 1, 2 and 3 eighths of the reference period (t8b, t5b, t2b, t7b), and group B takes their complements (t4b, t1b, t6b, t3b). Every output rising edge is made by both groups at once, and the OR passes the earlier one.

## What failed

The first version used the usual static CMOS XOR, with one series NMOS pair for a and b and one for their complements. The combiner bench at tt (`signoff sim signoff/lipclk.toml combiner --corner tt`, taps equally spaced) gave period_dev_ps = 32. The four output periods, averaged over four reference cycles, were 2.474, 2.532, 2.475 and 2.519 ns, so the edges made by t2b and t6b came about 27 ps early against those made by t8b and t4b.

## Cause

The two inputs of that XOR are not alike. Input a drives the device next to the output in its stack and b the one next to the rail, so an edge through a and one through b leave with different delays. In the second level t8b reaches the output through a and t2b through b, and group B had the same order for t4b and t6b, so the OR could not average it out.

## Fix

Group B now feeds its second-level XOR in the opposite order (t6b's pair on a), so every output edge is the earlier of one a path and one b path. That gave 10.5 ps. The rest came from the first level, where a tap edge takes the fast or the slow path depending on the other input's level. Every series NMOS pair is now split into two half-width stacks with the order swapped, which makes each XOR symmetric in a and b at the same gate load per input. The bench then gave 1.7 ps at tt (1.7 ps with a 2 ps maximum step as well), 0.8 ps at slow and 2.8 ps at fast.
