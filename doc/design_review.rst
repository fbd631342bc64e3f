Design review
=============

The plan was reviewed twice before and during the first circuit. Each finding below gives the failing case, its severity, the fix and the bench, row or test that covers it. Rows named here are rows of the sign-off configuration (signoff/kisbal.toml). A finding whose part is not built yet stays on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - In power-down R1 and R2 pull the follower gates to VDD while the outputs are clamped, so each follower drives tens of mA into its clamp.
     - high
     - A PMOS switch in each follower drain, open on PD.
     - standby bench at every corner, rows standby_current and standby_floating_nodes
   * - DR2
     - Yosys's write_spice orders pins from the Liberty and drops the supplies, so the transistor-level sequencer is rejected or miswired.
     - high
     - The transistor netlist of the sequencer is the CDL that the OpenROAD flow writes in the kit's pin order (6_final.cdl), under a three-line wrapper that puts the supplies in the order of circuits/kisbal.spice. The hand-written Verilog netlister that served before the flow was removed.
     - function and standby benches at every corner on the flow's netlist
   * - DR3
     - With CLK running in power-down every clocked flip-flop costs about 0.9 uA at ff, 6.5 to 9.3 uA in all.
     - medium
     - Only the two synchroniser flip-flops see CLK; the rest sit behind sky130_fd_sc_hd__dlclkp_1, enabled while READY is low.
     - standby bench with CLK running at ff_hot and ff_cold
   * - DR4
     - VDD ramping with EN high can start the state machine in ON with the bias at 0 V.
     - high
     - EN must be low while VDD ramps (datasheet, power-up). The transient benches ramp VDD with EN low.
     - function and standby benches start from the ramp
   * - DR5
     - PMOS mirror gates held only by leakage rest about 0.2 V below VDD in power-down.
     - medium
     - A PMOS pull-up on PD_B on the PMOS mirror gate.
     - row standby_floating_nodes at every corner
   * - DR6
     - The input budget left out the Miller capacitance of M2, so S11 at ss_hot was -6.6 to -7.1 dB.
     - high
     - M2 and M3 share the cascode MC, and the input budget counts every branch.
     - row s11 at every corner
   * - DR7
     - The test tone swings the R1 drop by about 3%, so a settling search that runs into the tone always fails.
     - high
     - The search ends where the tone starts.
     - tests/test_figures.py, function bench
   * - DR8
     - An instance temperature on the source resistor makes it noisy at 317 K, so NF reads 0.2 to 0.4 dB low.
     - medium
     - The source is noiseless and its 290 K noise is added in the deck.
     - noise_check bench at tt and ff_hot, row noise_figure_method (a matched 3 dB pad at 290 K reads 3.01 dB)
   * - DR9
     - Trim steps of 40 mV leave up to 55% of the gm3 of M2 after trim at ss_cold.
     - medium
     - Steps of about 17 mV at tt (15 mV at ss_cold, 18 mV at ff_hot) from a PTAT ladder current (a Widlar pair) through res_high_po units, hung from a replica of the M2 gate.
     - gm3 bench at every corner (``make gm3``, outside CI since the core is drawn), stretch rows gm3_null_code (nearest code within 1 to 6) and gm3_null_iip3; at ff_hot the null lies at code 7 and is listed as pending
   * - DR10
     - S11 taken after the DC block reads the block as part of the load.
     - medium
     - S11 is taken at the port node ahead of the block.
     - s11_check bench, rows s11_method_matched and s11_method_double
   * - DR11
     - Unequal gains of the two paths by design leave under 1 dB of margin on the 2.5 dB imbalance.
     - medium
     - (gm1 + gmb1) R1 = gm2 k R2, with R1 of four and R2 of nine resistor units.
     - rows gain_imbalance and phase_imbalance at every corner, and their 20-sample mismatch rows

Second review
-------------

The second review read the plan and the specification again and worked four cases by hand. Each was then run on the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC1
     - The M1 replica subtracted a scaled copy of the choke's drop, so a choke with a Q of 8 but 1 ohm at DC would give M1 about 1.9 mA more current and 24.8 mW at tt.
     - high
     - The M1 replica is referred to RF_IN: its source returns to RF_IN through 1 kohm and an equal resistor in its drain takes the same drop off VG1, so VG1 - V(RF_IN) equals the replica's Vgs. With a 40 nH choke of 1 ohm at DC, M1 moved from 2.46 to 2.56 mA at tt (ac bench operating point of the first circuit).
     - rows gain_low_dcr and s11_low_dcr at every corner and power_low_dcr at tt (the choke of board.spice with dcr = 1)
   * - RC2
     - No binding row judges the extracted core, so a layout that adds 100 fF at DP could pass while the phase imbalance reaches 17 degrees.
     - high
     - A configuration of kind analog for kisbal_core runs ac, noise, function and standby on the top level with the extracted core, at every corner and to the same limits.
     - signoff/kisbal.toml simulates every row with the core extracted from its layout, and signoff/kisbal_core.toml (kind analog) runs DRC, LVS and the locked gain row on the drawn core
   * - RC3
     - IREF feeds the NMOS diode directly, so the PD clamp on the mirror gate sinks the 100 uA reference in power-down, which the standby bench did not count.
     - high
     - A footer switch under the reference diode opens on PD and the pin rises to the source's rail. The bench source is a PMOS mirror with real compliance, and idd_ua adds the IREF pin current.
     - row standby_current at every corner
   * - RC4
     - A bias node drifting with a 1 us time constant passes the READY check, because the final value was the mean of a window that drifts too.
     - medium
     - The final drops come from a second copy of the analog cells in the function deck, enabled from a DC operating point at the same corner and code.
     - tests/test_figures.py (a 1 us drift gives a negative margin), row ready_after_settling

The power-down table of the plan changed with RC3: IREF and VBF now rest at the pin's rail rather than at VSS, and the foot nodes under the reference and its mirror are pulled to VDD.

Review of the first circuit
---------------------------

The third review read the netlists, the benches and the waveforms of a clean run of the first complete circuit, and ran independent decks at the crossings of the ranges and whole-circuit two-tone tests. Each finding was checked and fixed or given a run as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - READY follows VDD during the supply ramp with EN low and stays above half of it for 54 to 122 ns, which the READY margin missed because it looked only after EN.
     - high
     - READY and PD_B leave the sequencer through sky130_fd_sc_hd__nor4b_1 gates with EN on the inverted input and the spare inputs tied low, PD through a nand2 with EN. An and2_1 was tried first and did not hold READY low (design failures). READY carries a 10 fF wire estimate.
     - ready_margin_ns now counts every rise of READY above half of the instantaneous VDD from the start of the run (tests/test_figures.py has a synthetic power-up glitch that gives a negative margin). With the old sequencer the function bench read -509 to -662 ns at the five corners. Rows ready_after_settling and ready_after_settling_low_dcr at every corner.
   * - RV2
     - With the core simulated from its layout, a fault patched into the core's schematic alone changes nothing that is simulated.
     - high
     - The planted fault r1_unit_missing removes the unit from circuits/kisbal_core.spice and from the layout script, and its entry rebuilds the layout (``make layout``). The model fault vg1_clamp_on_pd_b patches the bias cell, which stays schematic.
     - fault check of signoff/kisbal.toml (gain_imbalance and iip3); in a copy with the patch the extracted core gave 3.08 dB at ff_cold against 0.87 dB without it
   * - RV3
     - A model true to the transistors amplifies before READY, because the bias settles about 12 cycles earlier.
     - high
     - The logic bench checks that the outputs rest until PD falls and that the gain is within 1 dB of its fitted value from READY on.
     - logic bench (tb/kisbal_logic.sv, row logic_bench): the outputs are compared with the fitted rest levels at every model step while PD is high, and the gain measured over whole periods from READY on read 18.50 dB against the fitted 18.53 dB at 1 GHz
   * - RV4
     - Every bench ran trim code 4 while the datasheet shipped other codes per corner.
     - medium
     - One table, the function datasheet_code in benches/board.spice, gives the code from the supply and the temperature, and every bench takes it (a negative code parameter). The two-tone sweep of RV9 set the code to 0 at every corner.
     - every row at every corner; the gm3 bench writes the code it ran
   * - RV5
     - No simulation carries gate resistance, and its noise at the gate of M2 is not cancelled.
     - medium
     - Every nfet finger row of the drawn core has a gate bar at both ends. ``make noise-gate`` runs the schematic noise deck again with series gate resistors (M1 and M1C 7.5 ohm, M2 and MC 2 ohm, M3 3.5 ohm, followers 2.5 ohm each, twice the distributed poly resistance of fingers contacted at both ends).
     - row noise_figure at every corner; the gate-resistance run adds 0.09 to 0.11 dB (datasheet, noise)
   * - RV6
     - One device per finger makes the extracted core several times slower in the transient benches.
     - medium
     - The function deck keeps its settled copy of the analog cells, the model bench fits from one two-tone level with 100 ns of settling and fails at once on a circuit it can't follow, and CI time was measured with the extracted core.
     - .ci/run on a clean clone with the extracted core, the model bench and the flow took 15 minutes on 8 cores, of which 12.5 minutes were the spec rows of signoff/kisbal.toml (README)
   * - RV7
     - With low resistors at 105 C the noise figure reached 5.6 dB at ss and 1.98 V.
     - high
     - A longer load unit (R1 196 ohm, R2 78 ohm), 2 um follower tails and a cascode on M1 (design failures).
     - ``make crossings`` at twelve crossings (datasheet); worst noise figure 5.25 dB on the extracted core at ss, low resistors, 1.62 V, 105 C
   * - RV8
     - The gain imbalance at the slow corners was 2.28 dB, 0.22 dB from the limit, while mismatch spread it by up to 0.8 dB at tt only.
     - medium
     - The cascode on M1 and its replica removed the supply dependence of the M1 current, so the systematic imbalance is 1.0 dB or less at every corner and crossing.
     - rows gain_imbalance_mismatch_slow and phase_imbalance_mismatch_slow (20 samples at ss_cold and ss_hot)
   * - RV9
     - Whole-circuit IIP3 is highest at code 0, and the static gm3 predicts an IIP3 19 dB too high, because most of the IM3 comes from second-order interaction.
     - medium
     - The datasheet code of each corner comes from the whole-circuit two-tone test on transistors (benches/twotone.sp, ``make twotone``). The model's third-order term is fitted from one whole-circuit two-tone level at each corner (model bench), never from the pair's gm3.
     - the sweep of IIP3 against code at five corners on transistors and on the model (``make twotone``, ``make model-codes``, datasheet, linearity); rows iip3 and iip3_stretch on the model bench

Review of the drawn core, the model and the flow
------------------------------------------------

The fourth review extracted the drawn core with the resistance of its wiring, read the operating point of every device at the slow corners, compared the model with the ac bench away from its fit point, and ran slips of the circuit through the model bench. The figures of the fixes below come from the sign-off run named in the README unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV10
     - With wire resistance extracted, M2 lost about 2 mA, and the gain imbalance (5.5 dB), the noise figure (5.1 to 6.4 dB) and the gain missed at tt, ss_hot and ff_hot. VSS reached its port through the thin substrate ring, DN rose through single via3 cuts, and M2's replica returned to another point than M2's source.
     - high
     - VDD and VSS are straps on met5 with via stacks to every source strap, the ports are labelled on them, and the VSS label sits among M2's runs, where the replica returns. The layout script checks every DC path against its branch current at 105 C and writes no GDS when one falls short. The noise of the wiring then showed the gate resistance of M2's 4 um fingers, so M2 and MC are now drawn in 2 um fingers (design failures).
     - signoff/kisbal_core_rc.toml (ac and noise with wire resistance, rows rc_gain, rc_s11, rc_noise_figure, rc_gain_imbalance, rc_phase_imbalance at every corner); tests/test_layout_currents.py (an under-sized path is named and no GDS is written); the comparison of both extractions in the layout README
   * - RV11
     - At ss_hot both follower tails were out of saturation, and the followers set IIP3 at the slow corners (-3.0 dBm at ss_hot). No row saw a device out of saturation.
     - high
     - Follower tails 0.65 um long with 30 fingers at 15:1, with the reference diode and its mirror finger at the same length (design failures).
     - rows saturation_margin (kisbal.toml, capacitance extraction) and rc_saturation_margin (wire resistance) at every corner, from the operating point of the ac bench over M1, M1C, M2, M3, MC, the followers and their tails (scripts/saturation.py, tests/test_saturation.py); row iip3_margin (model IIP3 at least 0 dBm at every corner)
   * - RV12
     - The auxiliary device M3 lowers the whole-circuit IIP3 at every bias, so the trim can only lower it.
     - high
     - Out of reach, recorded. Three attempts (signoff/records/m3_against_m3_off, design failures) ran the schematic two-tone with M3's bias swept past the code range and M3 switched off: M2 at a higher overdrive within the power row (100 fingers at about 7.3 mA) let M3 raise IIP3 by 1.22 dB at tt and 1.44 dB at ff_hot but by nothing at ss_cold and -0.22 dB at ss_hot, and broke the gain imbalance (up to 3.15 dB), the noise figure (+0.18 to +0.34 dB) and, with R2 rebalanced, the tails' saturation at ss_hot; 80 fingers at about 8 mA gave +1.97 dB at tt but 24.2 to 24.9 mW; and at the slow corners the follower tails set IIP3 (ideal tails gain 5.4 dB at ss_hot), where M3 cost IIP3 at every bias in every attempt; only a probe with attempt 1's M2 and ideal followers let M3 gain 1.74 dB at ss_hot. The circuit is unchanged, the datasheet code stays 0, and the item stands on the pending list with its figures. The datasheet says what M3 does and does not do.
     - ``make m3-off`` (transistor two-tone at every corner, datasheet code beside M3 switched off, extracted core): -0.27 dB at tt, -0.23 at ss_cold, -0.21 at ss_hot, -0.96 at ff_cold, -0.53 at ff_hot; ``make twotone``, ``make gm3`` and ``make model-codes`` run again on the extracted core
   * - RV13
     - The model's single pole per output missed the ac bench by up to +1.27 dB at 0.4 GHz and -1.47 dB at 2.4 GHz, and its IM3 slope rested on one transistor level.
     - medium
     - Each output has a pole pair and a zero, fitted to the ac sweep over the band. The fit run adds a transistor two-tone level at -35 dBm beside the fit level of -30 dBm. The datasheet says what the model leaves out.
     - rows model_gain_agreement_low and model_gain_agreement_high (within 1 dB at 0.4 and 2.4 GHz) and fit_im3_slope (2.7 to 3.3) at every corner; tests/test_model_bench.py
   * - RV14
     - The planted model fault stops the fit, which the fault check counts as no catch.
     - medium
     - Slips that take a device out of saturation at the slow corners were run through the model bench (design failures). None took the model's IIP3 below -10 dBm while the fit stood. The lowest was -9.5 dBm at ss_cold, with the tails' bias filter on the foot of the reference diode.
     - fault check of signoff/kisbal.toml; the fault stays a listed miss on the pending list
   * - RV15
     - IIP3 and the datasheet codes rested on a choke of 19.6 ohm at DC only.
     - medium
     - The model bench's decks take the choke's DC resistance, and ``make model-codes MODEL_CODES_DCR=1`` sweeps the codes with a choke of 1 ohm.
     - row iip3_low_dcr (model IIP3 at least -10 dBm at every corner with dcr = 1)
   * - RV16
     - In power-down with the reference source switched off, IREF and VBF floated.
     - low
     - A PMOS pull-up on IREF in the bias cell, on PD_B, and NMOS clamps on the inner nodes of M2's precharge replica, which the new case found afloat.
     - rows standby_current_iref_off and standby_floating_nodes_iref_off of the standby bench at every corner (the macro wakes once, then the source switches off as EN falls)

Review of the core held with wire resistance
--------------------------------------------

The fifth review timed a clean CI run, compared the extracted core with its parallel fingers merged against Magic's netlist, read the netlists against the drawn fingers, ran the core extracted with resistance at crossings of process with the other resistor corner, and ran whole-circuit two-tone tests with M3 switched off. The rows below give what has been done for each finding; RV20 is recorded out of reach with RV12.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV17
     - CI took 77 minutes against its aim of 30. Magic writes one MOS per finger, 746 in the core, and every transient of signoff/kisbal.toml carries them.
     - high
     - ``make layout`` extracts the core with capacitance only and writes it again with each set of identical parallel fingers (same nets, w, l, junction areas and perimeters, in either orientation) as one instance of the finger with m = N and mult = N (scripts/merge_fingers.py: 746 fingers as 29 instances). signoff/kisbal.toml simulates that netlist through its ``extracted`` key; signoff/kisbal_core.toml and signoff/kisbal_core_rc.toml keep Magic's own netlist. The layout fault of signoff/kisbal.toml rebuilds with ``make layout``, so its extraction reaches the merged netlist; the LVS fault of signoff/kisbal_core.toml rebuilds the GDS only.
     - tests/test_merge_fingers.py (known merges in both orientations, fingers with other nets, sizes or areas kept apart, garbled and missing input fail); ``signoff sim`` of the ac, noise, function, standby and model benches at the five corners without samples, once on Magic's netlist and once on the merged one, on 2026-12-23: all 395 figures of the 45 runs (the choke of 1 ohm and the reference switched off included) read alike to the 5 digits printed, but one reference current of 1.2652 against 1.2653 pA in power-down; 258.7 against 67.5 CPU minutes. The faults and the mismatch samples were not run on both netlists. The clean CI run of 2026-12-24, with signoff/kisbal_core_rc.toml at 13 corners and its ac bench solved with KLU, took 23.3 minutes on 8 cores; the run minutes of each bench are in the README.
   * - RV18
     - The schematic cells write multi-finger devices with their whole width, and the kit scales its corner shift of threshold with it, so the schematic core is another circuit than the drawn one at ss and ff, and the trim replica sits up to 1.3 trim steps off the device that it copies.
     - high
     - Every multi-finger device in circuits/ is written as its drawn finger, w = finger width with m and mult equal to the count and the junction areas and perimeters of one finger, and every replica in the finger of the device that it copies: the M2 replicas and the cascode reference in 2 um fingers, the trim cell's M2 replica as two 2 um fingers, the reference diode of the tails in their 4 um finger at 0.65 um, and the PMOS mirror in 2 um fingers. The records ``make gm3``, ``make twotone`` and ``make model-codes`` run on the extracted core by default, and ``make noise-gate`` and ``make noise-breakdown`` say why they stay on the schematic (their groups and gate resistors are named by the schematic's devices). Every ngspice run outside signoff uses the init of the signoff run it belongs to (scripts/model_bench.py copies it into each folder, because ngspice reads a .spiceinit in its working folder first).
     - The ac bench of every corner on the schematics before and after, in the design failures; LVS of the core in signoff/kisbal_core.toml; tests/test_model_bench.py (the init copied under signoff, signoff's lines outside it, a missing init fails, the folder's init read first). The rewrite moved the saturation margin at ss_hot to 0.088 V on both the schematic and the extraction, which the tails' new size restored (RV19).
   * - RV19
     - With wire resistance the noise figure fails at crossings of slow transistors with low resistors (5.99 dB at ss, 1.62 V, 105 C).
     - high
     - signoff/kisbal_core_rc.toml runs the eight crossings as corners of its own. M2 carries 23% more current (its replica fed by 27 fingers of the PMOS mirror), R2 has 11 units for the balance, and the tails have 21 fingers for the headroom at ss_hot; the core was drawn again with M2 and MC in five rows. doc/noise_budget.rst gives the budget at the worst crossing contributor by contributor (``make noise-budget``). Three recorded attempts (signoff/records/rc_noise_figure: more current in M2, the wiring of RF_IN and G2, the followers AC-coupled with larger loads) leave the two crossings of slow transistors with low resistors at 105 C over the limit, so the row carries out_of_reach and stands on the pending list with its figures.
     - signoff/kisbal_core_rc.toml at 13 corners in CI: every row holds at every corner but the noise figure at ss_rlow_hot_lv (5.92 dB) and ss_rlow_hot_hv (5.62 dB); the worst of the other corners is 5.27 dB at ff_hot. ``make noise-budget``; the attempts' records.
   * - RV20
     - On the drawn core M3 still lowers the whole-circuit IIP3 at every corner (RV12).
     - high
     - Out of reach with RV12. The record of M3 switched off now runs on the extracted core at every corner beside the datasheet code, and the followers' share at the slow corners is measured in the third attempt of RV12: at ss_hot the outputs read 5 to 6 dB less IIP3 than the drains on the schematic, most of it from the follower tails.
     - ``make m3-off`` on the extracted core (figures as RV12)
   * - RV21
     - The standby bench lets EN fall before READY in the run that switches the reference off, so power-down after a whole wake-up is never simulated.
     - medium
     - EN falls at 1000 ns, about 155 ns after READY, and the transient runs to 2.25 us with the same window for the power-down current. The bench prints the time from READY rising to EN falling, which fails to measure when READY never rises, and an own row holds it to at least 100 ns.
     - the standby rows with the reference off at every corner in CI (154.8 to 156.1 ns from READY to EN falling, at most 3.13 uA, no floating net)
   * - RV22
     - ``make signoff`` stopped at the first failing configuration, so a run that failed signoff/kisbal.toml judged neither core configuration.
     - medium
     - Every configuration runs, and the target fails at the end, naming each configuration that failed.
     - the CI log, which shows the verdict of every configuration
   * - RV23
     - The model fault stays a listed miss, while the own row iip3_margin (0 dBm at every corner) is crossed by slips already recorded.
     - medium
     - tests/faults/rb3_on_ladder_top.patch takes RB3 from the top of the trim ladder, so G3 sits 13 ladder steps above code 0 whatever the code and M3 runs strongly on. The model's fit still stands, and iip3_margin falls to -8.46 dBm at ss_cold. The VG1-clamp case stays as its listed miss.
     - the fault check of signoff/kisbal.toml in CI
   * - RV24
     - The power-down figures use the kit's plain cell netlists, without junction areas or parasitic capacitance, so they understate a chip's current.
     - low
     - README and datasheet say so beside the figures.
     - none, documents only
