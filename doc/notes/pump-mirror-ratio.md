# Up and down currents 20% apart

With the NMOS reference branch built from half-width copies of the output stacks, the cp bench at tt gave 7.9 uA up and 9.9 uA down at mid-window. The drain voltages of the sources matched within a few mV, so the error came from the width ratio itself at these short lengths. The reference branch now uses full-size copies of both output stacks, and the DC mismatch is 0.1% at mid-window and 1% at VDD - 0.65 V at tt. It costs one more replica current of bias.
