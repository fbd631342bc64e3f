Design failures
===============

Each entry records a failure met while the design was built, its cause and the fix.

Replica bias off by 45% at tt
-----------------------------

The first replicas of M1 and M2 were narrow single devices (2 um and 1.75 um) fed with 50 uA. The ac bench at tt found 3.6 mA in M1 against 2.5 mA and 4.2 mA in M2 against 5.8 mA. The narrow replicas did not track the 4 um fingers, and the replica of M1 sat 0.29 V above VSS (the drop on its source resistor) against 0.08 V for M1, so its threshold was higher. Each replica is now one unit finger, the source resistors of the M1 replica were cut from 2 kohm to 1 kohm, and the mirror ratios were set at tt.

Reference starved at ss_cold by the IREF switch
-----------------------------------------------

The first bias cell opened the IREF path with an NMOS switch in series with the pin, gated by PD_B. At ss_cold the switch source sat near 0.8 V with its body at VSS, so 1.62 V on the gate left it below threshold. The pin rose to 1.58 V, every mirror ran starved and the supply current fell to 2.7 mA (gain 8.1 dB, 4.3 mW, READY margin -139 ns). No pass gate can carry a node near 0.8 V at 1.62 V, because the PMOS threshold is about 1.1 V there. The switch now sits at the foot of the reference diode with VDD on its gate, the foot is pulled to VDD in power-down, and the NMOS mirror gates rise to the pin's rail instead of being clamped. The ac bench at ss_cold then read 18.0 dB of gain.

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

Noise figure over 5.5 dB at the hot crossings
---------------------------------------------

With the first circuit the noise bench read 5.49 dB at ff_hot and 5.80 dB at ss with low resistors, 1.62 V and 105 C (a crossing outside the five corners). The breakdown of .noise at that crossing gave M2 42% of the device noise, R1 16%, the followers 18%, their tails 10% and R2 7%. The gain in front of the loads and followers was too low for them. The resistor unit was lengthened from 4.25 to 5.6 um (R1 196 ohm, R2 78 ohm with ten units), and the follower tails from 1 to 2 um, together with their reference diode. The crossing then read 5.21 dB and ff_hot 4.94 dB on the schematic. With the longer unit alone, S11 reached -7.03 dB at ff with high resistors, 1.62 V and 105 C, which the M1 cascode below mended.

Gain imbalance following the supply
-----------------------------------

The gain imbalance changed sign between the slow corners at 1.62 V (OUTN up to 2.3 dB above OUTP) and the fast corners at 1.98 V (OUTP up to 2.3 dB above OUTN), at the same process. M1 sat at a drain-source voltage near 1.4 V, which follows VDD, while its diode-connected replica sat near 0.6 V, so drain-induced barrier lowering moved the M1 current with the supply and the replica did not. M1 now has a cascode (M1C, gate on VCAS) and its replica a cascode finger, as M2 had already. The imbalance is then 0.3 to 1.0 dB at every corner and crossing, the phase imbalance fell from about 10 to 6 degrees, and S11 improved by 0.7 dB because R1 no longer loads the input through the output resistance of M1.

gm3 null lost with the longer resistor unit
-------------------------------------------

With R2 at 78 ohm the gm3 bench found no null at ss_cold and ff_cold. The larger swing at DN drives the cascode node harder, which adds negative gm3 to the pair. M3 went from 40 to 52 unit fingers, and the nulls returned at codes 4 to 5 at tt, ss_cold, ss_hot and ff_cold. At ff_hot the summed gm3 now crosses zero at code 7, above the range of 1 to 6.

VG1 overshoot from the cascoded replica
---------------------------------------

With the M1 replica under a cascode finger on VCAS, the function bench at ss_cold read a READY margin of -51 ns. VCAS charges its 2 pF bypass from a 50 uA branch for tens of ns after PD falls. Until it arrives the replica cascode is starved, the mirror drives VG1 up to about 1.2 V, M1 conducts twice its final current, and the bump on RF_IN reaches G2 through Cc2. The replica cascodes now take VCR, the diode node ahead of the VCAS filter, which settles within the precharge.

Reference settling through the VBF filter
-----------------------------------------

With a choke of 1 ohm at DC the function bench at ss_hot read a READY margin of -38 ns with the 2 um tails. In power-down VBF rests at VDD. After PD falls, VBF and the gates of the tails discharge through the 9.5 kohm filter resistor into the reference diode, which carries up to 70% more than IREF, so every mirror runs high for about 200 ns. The filter resistor is now 1.3 kohm, which still leaves a corner far below 1 GHz.

READY too early at ss_cold after the precharge
-----------------------------------------------

With the changes above the margin at ss_cold was still 33 ns. G2 leaves the precharge up to 12 mV from its final value and recovers through RB2 and Cc2 (about 70 ns). A longer precharge (6 cycles) gained only 24 ns, and a larger cascode bias current made it worse. The settle phase now lasts 12 cycles instead of 8, so READY rises 19 cycles after EN (594 ns) and the margin is at least 158 ns at every corner, also with a choke of 1 ohm at DC.

READY high during the supply ramp
---------------------------------

With the margin taken from every rise of READY from the start of the run (READY above half of the instantaneous VDD), the function bench read -509 to -662 ns at the five corners. During the ramp with EN low, READY rose to 0.35 to 0.66 V and stayed above half of VDD for 49 to 115 ns (counted from VDD = 0.1 V). Below the thresholds of the flip-flops and the output stage, the unloaded output settles at a capacitive divide of the ramp. READY and PD_B now leave the sequencer through sky130_fd_sc_hd__nor4b_1 gates with EN on the inverted input and the two spare inputs tied low, and PD through a nand2 with EN. READY then peaks at 0.16 to 0.27 V during the ramp, and the margins are positive at every corner.

An AND gate did not hold READY low
----------------------------------

The first fix gated READY with sky130_fd_sc_hd__and2_1 (READY = register AND EN). READY still peaked at 0.30 to 0.55 V during the ramp and the margins stayed at -509 to -663 ns. A stand-alone deck at the corners found an unloaded and2_1 at 0.60 to 0.64 of the ramp and a nor4b_1 with its spare pull-downs tied low at 0.28 to 0.32, which is why the NOR form was kept. READY also carries a 10 fF wire estimate now.

Node between M1 and its cascode floating in power-down
------------------------------------------------------

The standby bench at ff_hot on the extracted core counted one floating net, d1 at 0.17 V. In power-down the gates of both M1 and M1C are clamped to VSS, so nothing holds the node between them. A clamp on PD (XMD1, like the one on cx) now pulls d1 to VSS, and the bench reads 0 floating nets and 1.68 uA.

Two-tone level too high at the slow corners
-------------------------------------------

The first two-tone runs used -30 and -20 dBm per tone. At ss_cold and ss_hot IM3 rose 3.47 to 3.61 dB per dB, and the IIP3 script refused the run, because -20 dBm lies only about 24 dB below IIP3 there and higher-order terms add to IM3. The levels are now -30 and -25 dBm. At -50 and -40 dBm the slope fell to about 1, because a component locked to the tones sits near -143 dBV at the IM3 bins whatever the level. Tighter tolerances, Gear integration and 1 ps steps did not remove it, and its cause was not found. At -30 dBm IM3 stays at least 42 dB above it.

Two-tone window inside the bias drift
-------------------------------------

IIP3 moved by up to 0.3 dB with the start of the analysis window, because the gain drifts with a time constant near 85 ns after the tones start and leaks the tones into the IM3 bins. The bench now settles for 300 ns before its window, which leaves IIP3 within 0.02 dB of the settled value at tt, ss_cold and ff_hot.

Extracted-core benches too slow for their limits
------------------------------------------------

With the core drawn, one device per finger made two benches too slow. A two-tone run on the extracted core took 19 to 20 minutes against the 15 minutes the records bench allowed, so its limit is now 30 minutes and the sweep runs the schematic core by default. The gm3 bench spent more than 16 minutes in gmin stepping at every point of its sweep, so it moved to the records (``make gm3``), where it runs the schematic core.

Layout rule misses in the first drawn core
------------------------------------------

The first full drawing of the core gave 1308 Magic errors (poly contact to P-diffusion below 0.235 um) because the tap strips between rows sat 0.22 um from the gate contacts, and licon, poly and li errors where dummy pads met the tap over M3. Taps now sit 0.7 um above each row (0.9 um over M3). Row taps that touched the VSS ring only through the substrate were refused by LVS, so every strip now runs into the ring in metal.

PRE unknown after reset
-----------------------

The Icarus reset test read one unknown output. With every register unknown, EN low from the start and the clock stopped, PRE stayed X, because a reset on the falling edge of EN never fires without an X-to-0 edge and PRE came straight from a register. PRE now leaves the sequencer through a nor4b_1 gate with EN on its inverted input, as READY and PD_B do, and the test reads 0.

Power-down current from the stock clock tree
--------------------------------------------

The first flow netlist raised the standby current at tt to 13.29 uA against the limit of 10 uA. The stock clock tree had built eleven clkbuf_8 cells with delay buffers and a dummy load, and the branch on CLK keeps switching in power-down. A deck of the sequencer alone at tt with EN low gave 1.14 uA for the earlier hand-mapped netlist and 12.63 uA for the stock tree. The tree is now built from clkbuf_1 with no insertion delay and no dummy load, which gave 2.25 uA in that deck and 2.45 uA in the standby bench.

Model bench over its time budget
--------------------------------

The first fit run of the two-tone transient settled for 150 ns and took 172 to 290 s of one core on the extracted core, depending on the load on the machine, over the budget of 4 minutes for a corner. IIP3 at tt after 100, 120, 150 and 300 ns of settling was 5.42, 5.64, 5.46 and 5.53 dBm, so the fit now settles for 100 ns with 4 ps steps.

Model levels past the weakly nonlinear range
--------------------------------------------

The model's two-tone test first used -30 and -20 dBm. With a bias fault at ss_cold the model's IIP3 came near -9 dBm, IM3 rose 3.56 dB per dB between the levels and the test refused the run. The model is a pure cubic with no numerical floor, so its levels are now -40 and -30 dBm.

No single bias slip takes the model's IIP3 below its limit
----------------------------------------------------------

A planted circuit fault was sought that moves the model's IIP3 below -10 dBm while the fit still holds. Twenty-three single slips were run through the model bench on the extracted core in 32 runs, mostly at the slow corners: twenty-one in the bias cell (widths and lengths of the mirrors, the ladder sink, the VCAS and VG1 resistors, the filter capacitors, a clamp gate) and two in the follower tails of the core, in a copy of its extracted netlist. The lowest IIP3 was -8.9 dBm at ss_cold and -7.6 dBm at ss_hot, with the M2 bias source at l = 0.35 instead of 0.5 (more M2 current, so the inverting side runs out of headroom). At l = 0.3 the inverting side collapses and IIP3 rises again to -3.1 dBm. Starving M1 by ten times gave -6.1 dBm, because the distortion of M1 cancels at the differential output like its noise. Shortening every PMOS mirror output to 0.4 um gave -5.5 and -6.5 dBm, starving the trim ladder -6.1 dBm, two of the 26 fingers of each follower tail -7.2 dBm, a VCAS bias ten times too low raised IIP3 to 1.2 and -0.3 dBm, and a VG1, VCAS or VBF filter capacitor of 3.2 by 3.2 um instead of 32 by 32 um gave -4.1 to -2.8 dBm. The planted fault turns M1 off instead (the VG1 clamp on PD_B). The model bench then refuses the fit at every corner, because the in-phase output is left with feedthrough whose phase no single pole gives. The sign-off fault check counts a run without a value as no failure, so the fault is not caught, and it stands on the pending list as a listed miss.

Icarus hid errors behind exit status 0
--------------------------------------

vvp printed operand width errors for a case statement on strings and still exited with 0 and a complete log. The model and the benches compare strings with if and else, and the runners fail on any output of vvp on stderr. Icarus 13 also could not bind an override of a string parameter from the logic bench's own parameter, so the bench takes the fit file as a macro.

Registers known at the start of the logic bench
-----------------------------------------------

The first supply-ramp case of the logic bench found the sequencer's registers at 0 with EN held low from the start, because the port connection gives EN an X-to-0 step at time 0, which acts as a reset. The case now forces the registers unknown while the bench holds VDD low and releases them when VDD rises.

Noise figure above 5.5 dB at the band edges
-------------------------------------------

The noise figure over the band (``make noise-band``, extracted core) rises at both edges. At ss_hot it is 5.79 dB at 0.4 GHz and up to 6.44 dB at 2.4 GHz, and at ff_hot 6.06 dB at 0.4 GHz and up to 6.10 dB at 2.4 GHz, against 4.73 and 4.89 dB at 1 GHz. The specification sets the noise figure at 1 GHz only, so no row fails. The cause was not run down; the choke's reactance at the low edge and the falling gain at the high edge are the likely terms.

Reset test counted every output unknown
---------------------------------------

The first reset testbench printed 4 unknown outputs when only PRE was X. In Icarus 13, ``$isunknown`` of a bit taken with a loop index from a local vector of an automatic task returned 1 for every bit. The testbench now takes ``$isunknown`` of each output signal directly and counts with ``$countones``.

Core starved through its wiring
-------------------------------

The first drawn core met every row with its capacitance extracted, but extracted with the resistance of its wiring as well, M2 lost about 2 mA and the supply current fell from 11.3 to 8.8 mA at tt. The gain imbalance read 5.5 dB and the noise figure 5.1 to 6.4 dB. VSS reached its port only through the 0.5 um met1 of the substrate ring, DN rose through six single via3 cuts, and M2's bias replica returned to another point than M2's source. VDD and VSS are now straps on met5 with via stacks to every source strap, the ports sit on those straps with the VSS label among M2's runs, and the layout script checks each DC path against a table of its currents at 105 C and writes no GDS when one falls short.

Follower tails out of saturation at the slow corners
----------------------------------------------------

At ss_hot both follower tails of 2 um length were out of saturation, since they need about 0.46 V of vdsat while OUTN sits near 0.4 V at 1.62 V, and the followers then set the slow-corner IIP3. The tails are now 0.65 um long with 30 fingers at 15:1 from the reference diode, which keeps 0.115 V of margin at ss_hot with the core extracted for capacitance and 0.121 V with its wire resistance. Shorter tails alone raised the noise figure, because their noise current grows, so the tail gets four more fingers to raise the follower gm. Wider followers were tried too and raised the gain imbalance.

Reference diode resized alone
-----------------------------

The reference diode was first shortened to the tails' 0.65 um on its own. The NMOS side of the PMOS mirror (one finger of the diode) was left at 2 um, so its vgs no longer matched and the mirror starved. That finger now has the diode's length.

Replica nodes floating with the reference off
---------------------------------------------

With the reference source switched off after a wake-up, the new standby case found two nets of the bias cell afloat in power-down: the inner nodes of M2's precharge replica (C2P and S2P), which lose their path to VSS once G2 is clamped. Each has its own NMOS clamp on PD, which gave no floating node and 2.45 uA at tt. The first clean run with these clamps found one more at ff_cold, the inner node C2T of the trim cell's replica at -0.118 V, for the same reason; it has its own clamp too, which gave no floating node and 2.80 uA at ff_cold.

Gate resistance of the common-source device
-------------------------------------------

With the wiring resistance extracted, the noise figure at ff_hot was 5.61 dB against the limit of 5.5 dB, with 12.7% of the output noise from the core's wiring. About two thirds of that was the poly of M2's 4 um fingers (4.2% of the output noise on G2), and the rest the follower gates (2.3%), RF_IN, VSS and VBF. A wider G2 strap joined along the MIM plates took it to 5.58 dB, and follower gates contacted at both ends to 5.54 dB. M2 and MC are now four rows of 2 um fingers, which quarters M2's gate resistance, and the noise figure at ff_hot reads 5.41 dB.

Common-source gain with 2 um fingers
------------------------------------

The first run with M2 and MC in 2 um fingers kept the M2 replica and the cascode bias in 4 um fingers. The kit models 2 um and 4 um fingers in different bins, so the mirror ratio moved, and the gain imbalance at ss_cold rose to 2.38 dB. The replicas now use the 2 um finger too. At the same current the 2 um fingers still gave the inverting output about 0.85 dB less gain at ss_hot, so R2 has nine units (87 ohm) instead of ten, which brought the gain imbalance back to 0.8 dB at the slow corners.

Flow bench under make's job server
----------------------------------

The first clean run with the measurement tests beside the sign-off runs (``make -j2 unit signoff``) failed the flow bench with "No rule to make target 2_1_floorplan.sdc". The flow bench starts make in the OpenROAD flow, which inherited the job server and ran its steps out of order. The sign-off runs now start with MAKEFLAGS cleared.

CI time with one transistor per drawn finger
--------------------------------------------

Once the core was simulated from its extraction in signoff/kisbal.toml, a clean CI run took up to 77 minutes against its aim of 30, since Magic writes one MOS per drawn finger (746 in the core) and every transient of the macro carried them: the spec check of signoff/kisbal.toml alone took 51 and 55 minutes in two clean runs, and the run that failed first judged neither core configuration. ``make layout`` now also writes the extraction with each set of identical parallel fingers as one instance of the finger (29 instances), which signoff/kisbal.toml simulates, and ``make signoff`` runs every configuration before it fails. The next clean run took 19.8 minutes with all three configurations judged.

Schematic devices unlike their drawn fingers
--------------------------------------------

The kit's nfet_01v8 scales its corner shift of threshold with the whole width of a device, so a schematic device written as w=400 nf=200 is not its 200 drawn fingers at ss and ff, and the bias replicas sat up to 1.3 trim steps off the devices that they copy. Every multi-finger device in circuits/ is now written as its drawn finger with m and mult equal to the count, and each replica uses the finger of the device it copies (the trim cell's M2 replica in two 2 um fingers). The PMOS mirror of the bias cell is written in 2 um fingers, which keeps every ratio of the earlier widths. The ac bench of signoff/kisbal.toml on the schematics (``signoff sim ... ac --schematic --samples 0``, every corner, choke of 19.6 ohm) before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - S11 (dB)
     - Gain imbalance (dB)
     - Phase imbalance (deg)
     - Saturation margin (V)
   * - tt
     - 18.45 / 18.56
     - -9.67 / -9.66
     - 0.42 / 0.37
     - 3.30 / 3.29
     - 0.275 / 0.279
   * - ss_cold
     - 19.82 / 19.83
     - -9.45 / -9.47
     - 0.71 / 0.48
     - 3.14 / 3.15
     - 0.164 / 0.171
   * - ss_hot
     - 18.08 / 18.14
     - -9.70 / -9.69
     - 0.88 / 0.69
     - 3.84 / 3.99
     - 0.080 / 0.088
   * - ff_cold
     - 18.39 / 18.67
     - -9.43 / -9.36
     - 0.50 / 0.26
     - 3.70 / 3.64
     - 0.280 / 0.276
   * - ff_hot
     - 16.58 / 16.85
     - -9.73 / -9.71
     - 0.43 / 0.66
     - 3.45 / 3.40
     - 0.267 / 0.264

The schematic then agrees with the extracted core: both read 0.088 V of saturation margin at ss_hot (the tail of OUTN), where the extraction had read 0.115 V with the earlier bias cell. The reference diode of the tails had been written as w=8 nf=2, which the kit shifts like one wide device, so at ss it set the drawn tails below their 15:1 ratio. On the same tree the model bench read an IIP3 of -0.40 dBm at ss_hot against the own margin row of 0 dBm, because the trim replica in 2 um fingers sits about 10 mV higher than the single 4 um finger did and M3 is more strongly on at code 0. The tails now have 21 fingers at 10.5:1 (1.05 mA), which gives 0.109 V of margin at ss_hot, and M2 runs 23% more current, which gives the model 0.08 dBm there (below).

Noise figure over 5.5 dB at the crossings with wire resistance
--------------------------------------------------------------

Extracted with wire resistance at code 0, the core read 6.07 dB at ss, 1.62 V, 105 C with low resistors and 5.79 dB at the same corner at 1.98 V, against the limit of 5.5 dB (the noise bench of signoff/kisbal_core_rc.toml). The circuit's own output noise at the first of these came 35% from M2, 15% from R1, 14% from the follower tails, 15% from the followers, 7% from the wiring and 6% from R2. With capacitance only the same corner read 5.61 dB, and shorting the wires of one net at a time gave back 0.075 dB (VSS), 0.067 (G2), 0.055 (RF_IN), 0.041 (VDD), 0.035 (DN), 0.033 (OUTP and OUTN), 0.032 (DP), 0.026 (VBF) and 0.025 dB (the follower drains). Three attempts were recorded at that corner, each with the core drawn again and extracted with resistance:

1. More current in M2 (its replica fed 27 fingers of the PMOS mirror instead of 22, 23% more), R2 of 11 units for the balance, the tails at 24 fingers for the headroom and Cc2 of 9 units: 5.83 dB at 1.62 V and 5.54 dB at 1.98 V, 5.21 and 5.12 dB at ff_hot and ss_hot. S11 then read -7.37 dB and the phase imbalance 11.4 degrees at ss_hot, and the saturation margin 0.1006 V.
2. The wiring of RF_IN and G2: the met4 bands that join the top plates of the MIM array 1.6 um tall instead of 0.6 um, the spine on the left of the array 4.6 um wide, and the G2 ties over the rows 2.0 um wide: 5.82 dB, 0.016 dB better. Most of the wiring noise is spread over many short segments.
3. The followers AC-coupled from the drains through 1 pF, their gates biased at three quarters of VDD, which frees the headroom of the tails, and R1 and R2 raised to 3 and 7 units: on the schematic 5.24 dB against 5.18 dB for the first attempt. The output impedance of a follower at 1 GHz grows with the impedance at its gate, so the tails' noise grew with the gain and the followers and tails kept their share.

On the schematic, wider followers (108 and 144 fingers), narrower ones (36), tails of 1.3 um at twice the width, M2 at 0.18 um and 30% more tail current each read the same or worse at that corner. The core now has the current of the first attempt with 21 tail fingers and Cc2 of 7 units, which keeps S11 and the saturation margin. The crossings at 105 C with low resistors stay over the limit and are on the pending list with their figures.

Phase imbalance of R2 with eleven units
---------------------------------------

With M2 at 23% more current, R2 of 11 units (71 ohm) restores the gain balance, but it moves the pole at DN above the one at DP. The extracted core then read 11.5 degrees of phase imbalance at ss_hot against 3.1 degrees with 9 units, most of it at 2.4 GHz. A capacitor at DN would bring it back (120 fF on the extracted netlist gave 6.2 degrees) at the cost of 0.3 dB of gain balance at the top of the band, which would leave the gain-imbalance row with mismatch at the slow corners (2.05 dB against 2.5 dB in the clean CI run) about 0.15 dB. The core keeps 11 units without the capacitor, and the phase imbalance with mismatch reads at most 12.8 degrees against its limit of 15 degrees.

Followers overlapping the resistor row
--------------------------------------

With R2 at 11 units or the cascode rows at five, the row of load resistors reached past the left edge of the follower column, and Magic joined OUTP to VDD and VSS. The follower columns now start after the end of the resistor row. The extra row of M2 and MC narrowed the MC run below the width of M3, so the DN, CX and VCAS ties are kept over the MC run, and M3's row moved up by 0.125 um to keep its VSS pad 0.4 um from the G2 strap on met3.

Tail rows of unequal length
---------------------------

A try with 22 tail fingers split them 8, 7 and 7 over the three rows. The VBF tie is placed from the longest row, so it missed the gate bars of the shorter rows and LVS found their gates on nets of their own. The tails now have 21 fingers, 7 in each row.

No gm3 null with more current in M2
-----------------------------------

With M2 at 6.7 mA its gm3 is more negative than M3 can cancel within the trim range: ``make gm3`` on the extracted core finds the summed gm3 still negative at the top code at every corner (-52 mA/V3 at tt, -4.6 at ss_cold, -85 at ss_hot, -118 at ff_cold, -56 at ff_hot). The datasheet code stays 0, where the model meets the IIP3 rows, and the stretch row of the gm3 record stands on the pending list until the pair and its auxiliary device are designed again.

M3 costs IIP3 at every corner and bias
--------------------------------------

The two-tone runs with M3 switched off (``make m3-off``) read more IIP3 than the datasheet code at every corner, so the auxiliary device does not earn its place in the present circuit. Three attempts to make it help by 1 dB at every corner were recorded (signoff/records/m3_against_m3_off, schematic two-tone at -30 dBm per tone with M3's gate held by a source so that its bias could pass the code range):

1. M2 at a higher overdrive within the power row: 100 fingers at about 7.3 mA. M3 then raised IIP3 by 1.22 dB at tt (9.97 against 8.75 dBm with M3 off) and by 1.44 dB at ff_hot, but by nothing at ss_cold and -0.22 dB at ss_hot. The lower gm of M2 left the gain imbalance at 2.39 to 3.15 dB against 2.5 dB and added 0.18 to 0.34 dB of noise figure. R2 of 9 units restored the balance at tt but took the follower tails out of saturation at ss_hot (-0.056 V) and left M3 only +0.35 dB at tt.
2. M2 at a still higher overdrive with more current, 80 fingers at about 8 mA: +1.97 dB at tt (10.08 against 8.11 dBm) and +2.92 dB with 60 fingers, but 24.2 to 25.4 mW at tt against 24 mW, and at ss_hot M3 cost IIP3 at every bias.
3. The followers at the slow corners: at ss_hot the outputs read 5 to 6 dB less IIP3 than the drains. With the tails as ideal current sources (a probe, not a design) IIP3 at ss_hot rose from 1.97 to 7.40 dBm, and with behavioural followers to 10.14 dBm, while tails of twice the width, larger drain switches and larger followers gave back 0.1 to 0.6 dB. Even with behavioural followers M3 at code 0 cost 1.2 dB at ss_hot with today's M2, while with attempt 1's M2 and behavioural followers it gained 1.74 dB there (10.86 against 9.12 dBm), which shows the path; attempt 1 with real tails of twice the width left M3 -0.20 dB at ss_hot and +0.95 dB at tt.

The cause is the common-source pair's regime. At the current that the power row leaves and the gm that the noise figure needs, M2 sits in moderate inversion, where its gm2 is large and its gm3 small, so most of the pair's IM3 comes from the second-order products on RF_IN mixing in gm2, and M3 in weak inversion adds to that mixing more than its gm3 cancels. Only a higher overdrive of M2 turns the pair's effective cubic negative enough for M3 to null, and that costs gm, which the noise figure, the gain balance and the headroom of the follower tails can't give up within 24 mW. At the slow corners the tails of the followers set IIP3 whatever M3 does. The present circuit stays as it is, the datasheet code stays 0 at every corner, and the item stands on the pending list with its figures.
