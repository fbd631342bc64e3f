Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix.

Replica bias off by 45% at tt
-----------------------------

The first replicas of M1 and M2 were narrow single devices (2 um and 1.75 um) fed with 50 uA. The ac bench at tt found 3.6 mA in M1 against 2.5 mA and 4.2 mA in M2 against 5.8 mA. The narrow replicas did not track the 4 um fingers, and the replica of M1 sat 0.29 V above VSS (the drop on its source resistor) against 0.08 V for M1, so its threshold was higher. Each replica is now one unit finger, the source resistors of the M1 replica were cut from 2 kohm to 1 kohm, and the mirror ratios were set at tt.

Reference starved at ss_cold by the IREF switch
-----------------------------------------------

The first bias cell opened the IREF path with an NMOS switch in series with the pin, gated by PD_B. At ss_cold the switch source sat near 0.8 V with its body at VSS, so 1.62 V on the gate left it below threshold. The pin rose to 1.58 V, every mirror ran starved and the supply current fell to 2.7 mA (gain 8.1 dB, 4.3 mW, READY margin -139 ns). No pass gate can carry a node near 0.8 V at 1.62 V, because |Vtp| is about 1.1 V there. The switch now sits at the foot of the reference diode with VDD on its gate, the foot is pulled to VDD in power-down, and the NMOS mirror gates rise to the pin's rail instead of being clamped. The ac bench at ss_cold then read 18.0 dB of gain.

Drain switches leaking 11 uA at ff_hot
--------------------------------------

The standby bench at ff_hot read 11.35 uA against the limit of 10 uA. In power-down each follower is on (its gate at VDD through R1 or R2) and its output is held low, so the full supply sits across the open PMOS drain switch. At 64 um and 0.15 um each switch leaked 4.8 uA. A sweep of one pfet_01v8 at ff_hot gave 6.4 uA for 64 um at 0.15 um against 33 nA at 0.18 um, while at ss_cold the 0.18 um device still passes 2.3 mA at 0.3 V for 48 um. The switches are now 48 um at 0.18 um, and the bench reads 1.8 uA at ff_hot. A first try at 32 um and 0.3 um cut the leakage but starved the followers at ss_cold (gain 12.5 dB, imbalance 7.1 dB).

No gm3 null for M3
------------------

The gm3 bench found no null at any corner with M2 at 200 um and 5.8 mA. In place, the cascode node moves with the current, so M2 had about -310 mA/V3 at tt against -165 mA/V3 for the device alone at a fixed drain voltage, and M3 peaks near +120 mA/V3. M2 is now 400 um at about 5.3 mA (gm/Id near 11), the cascode is 400 um with its node near 0.45 V, and the null falls at codes 3 to 6 at four corners. At ff_hot the pair stays positive at every code (at least +5.7 mA/V3), because M2 alone is slightly positive there, so no null exists. More M2 current (a replica 10% wider) pushed the pair to -310 mA/V3 at tt and -672 mA/V3 at ss_cold, which lost the null at four corners, so the bias of M2 sits close to its gm3 zero.

Noise figure over 5.5 dB at the hot corners
-------------------------------------------

The first complete circuit read 6.06 dB at ff_hot and 5.53 dB at ss_hot. The breakdown at ff_hot gave M2 about 45% of the device noise (its short-channel excess noise and flicker noise at 1 GHz make it about 2.3 times the long-channel figure), R1 15%, the followers 16% and their tails 11%. In steps, M2 was widened from 200 to 400 um at a lower current density, the follower tails were lengthened to 1 um, the followers were widened to 288 um at 1.3 mA, and about 0.4 mA was moved from M1 to the rest. The noise bench then read 5.44 dB at ff_hot at a lower supply current than before.

G2 precharge dead at ss_cold
----------------------------

The function bench at ss_cold read a READY margin of -28 ns. G2 was still 54 mV short of its final value when PRE ended and then settled through RB2 and Cc2 (about 50 ns). The transmission gate that shorts RB2 has both terminals near 0.86 V, which leaves neither device above threshold at 1.62 V and -40 C. A smaller RB2 (3 kohm) settled in time but raised the noise figure at ff_hot to 5.50 dB. Instead, two replica fingers with their cascode are now switched onto G2 as a diode during PRE, fed from a PMOS mirror whose switch sits at VDD, so both switches see full gate drive. The margin at ss_cold is then 196 ns. The extra capacitance on G2 cost about 0.05 dB of noise figure, which a 6 pF Cc2 (from 5 pF) won back.

S11 near -7 dB with the wider M2
--------------------------------

With M2 at 400 um the input looked like about 43 ohm in parallel with 1.28 pF at 2.4 GHz, and S11 reached -7.26 dB at ss_hot. Most of the capacitance comes through Cc2 from the gate of M2. The board choke was reduced from 40 nH to 25 nH (still with a Q of 8 at 1 GHz), which cancels more of the input capacitance at the top of the band and keeps -10 dB or better at 0.4 GHz. S11 then reads -7.6 dB at worst.

Gain imbalance of 2.85 dB at ff_cold
------------------------------------

The ac bench at ff_cold read a gain imbalance of 2.85 dB against the limit of 2.5 dB, flat across the band (OUTP 1.7 dB above its tt gain, OUTN 1.5 dB below). M1 carried 2.89 mA and M2 only 4.1 mA, against 2.31 and 5.87 mA at tt. The M2 replica ran at a drain voltage equal to its gate voltage (0.84 V) while M2 sits at 0.36 V under the cascode, and the difference in drain-induced threshold shift grows at ff. A replica of the cascode now sits above the M2 replica (and above the trim replica, so the ladder top keeps following the M2 gate), which brought ff_cold to 1.78 dB.
