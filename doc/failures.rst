Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix.

Replica bias off by 45% at tt
-----------------------------

The first replicas of M1 and M2 were narrow single devices (2 um and 1.75 um) fed with 50 uA. The ac bench at tt found 3.6 mA in M1 against 2.5 mA and 4.2 mA in M2 against 5.8 mA. The narrow replicas did not track the 4 um fingers, and the replica of M1 sat 0.29 V above VSS (the drop on its source resistor) against 0.08 V for M1, so its threshold was higher. Each replica is now one unit finger, the source resistors of the M1 replica were cut from 2 kohm to 1 kohm, and the mirror ratios were set at tt.

Reference starved at ss_cold by the IREF switch
-----------------------------------------------

The first bias cell opened the IREF path with an NMOS switch in series with the pin, gated by PD_B. At ss_cold the switch source sat near 0.8 V with its body at VSS, so 1.62 V on the gate left it below threshold. The pin rose to 1.58 V, every mirror ran starved and the supply current fell to 2.7 mA (gain 8.1 dB, 4.3 mW, READY margin -139 ns). No pass gate can carry a node near 0.8 V at 1.62 V, because |Vtp| is about 1.1 V there. The switch now sits at the foot of the reference diode with VDD on its gate, the foot is pulled to VDD in power-down, and the NMOS mirror gates rise to the pin's rail instead of being clamped. The ac bench at ss_cold then read 18.0 dB of gain.
