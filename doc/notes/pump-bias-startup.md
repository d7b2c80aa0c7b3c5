# Pump bias locked in an all-off state

In the first pump, the PMOS cascode bias vbpc came from a weak diode fed by a quarter copy of the NMOS source, whose gate is vbn. At the operating point the replica branch could not conduct through its cascode (vbpc at 1.58 V at tt), so vbp sat at 0 V, vbn stayed near 0.1 V and the quarter copy stayed off. The cp bench read pump currents of about 1 nA.

The sink for the vbpc diode is now a quarter copy of the replica itself (W 0.5 um, L 2 um, gate vctrl), so that branch conducts whenever vctrl is up and no bias loop can rest at zero. The operating point at vctrl 0.9 V, tt, gives vbp 0.57 V, vbpc 0.27 V and a replica current near 13 uA.
