kisbal datasheet
================

kisbal is a wideband balun-LNA hard macro for SKY130 at 1.8 V. It takes a single-ended 50 ohm signal at RF_IN and drives a differential mixer input from 0.4 to 2.4 GHz. A common-gate input device matches the source, and an AC-coupled common-source pair gives the inverted output while cancelling the noise and distortion of the input device. An auxiliary device in weak inversion, set by a three-bit trim, nulls the third-order transconductance of the common-source device (derivative superposition). Source followers drive the mixer. A sequencer releases the power-down clamps, precharges the bias nodes and raises READY after a fixed count of clock cycles. A real-number model in SystemVerilog, fitted at each corner from the transistors, stands for the macro in system simulation.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Level
     - Function
   * - RF_IN
     - analog in
     - 0 V DC through the board choke
     - 50 ohm input; needs a DC path to VSS through a board choke (25 nH with a Q of 8 at 1 GHz in every bench)
   * - OUTP, OUTN
     - analog out
     - 0.42 to 0.95 V common mode when enabled (table below), near VSS in power-down
     - in phase and in antiphase with RF_IN; each is specified into 2 kohm in parallel with 200 fF
   * - IREF
     - analog in
     - near 0.93 V at 27 C when enabled, the source's rail in power-down
     - 100 uA sunk into the pin from a source with compliance up to VDD
   * - CLK
     - digital in
     - VSS to VDD
     - 32 MHz; must run from EN rising until READY
   * - EN
     - digital in
     - VSS to VDD
     - asynchronous enable; low is power-down and the only reset
   * - TRIM[2:0]
     - digital in
     - VSS to VDD, static
     - code for the gate bias of the auxiliary device (trim code, below)
   * - READY
     - digital out
     - VSS to VDD
     - high once the currents of the input and common-source devices have settled; held low by EN, also while VDD ramps
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - -40 to 105 C

Output levels
-------------

The outputs sit at the source of the followers, so their common mode follows VDD and the threshold of the followers. The offset is OUTP minus OUTN with no signal, from the operating point of the ac bench in the sign-off run named under results per corner (extracted core, trim code 0). It is the difference between the drops on R2 and R1 (0.429 and 0.389 V at tt in the function bench). Across the 20 mismatch samples at tt in the same run the offset spread from -7.6 to 110.4 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUTP (V)
     - OUTN (V)
     - Common mode (V)
     - Offset (mV)
   * - tt
     - 0.696
     - 0.659
     - 0.677
     - 37.1
   * - ss_cold
     - 0.429
     - 0.404
     - 0.416
     - 24.5
   * - ss_hot
     - 0.473
     - 0.430
     - 0.452
     - 42.5
   * - ff_cold
     - 0.926
     - 0.897
     - 0.912
     - 28.9
   * - ff_hot
     - 0.971
     - 0.924
     - 0.948
     - 47.6

In power-down the drain switches open and the follower tails pull both outputs to VSS (below 2 uV in the model bench's wake-up runs at every corner).

Power-up and wake-up
--------------------

EN must be held low while VDD ramps, because EN low is the only reset of the sequencer. With EN low every bias node is held at a rail and the macro draws leakage only, and PD, PD_B, PRE and READY are gated by EN itself, so no power-up state of the flip-flops reaches the analog cells or the pins. After EN rises, the enable passes a two-stage synchroniser, the clamps release, the bias nodes are precharged for 4 cycles, and READY rises 12 cycles after the precharge ends. The counts are in rising CLK edges after EN rises.

.. list-table::
   :header-rows: 1

   * - Step
     - CLK edge after EN rises
   * - power-down released (PD falls, PD_B and PRE rise)
     - 3rd
   * - precharge ends (PRE falls)
     - 7th
   * - READY rises
     - 19th (593 to 594 ns at 32 MHz in the function bench at every corner)
   * - back to power-down after EN falls
     - immediate, asynchronous

The settle phase is 12 cycles long because G2 leaves the precharge up to 12 mV from its final value at ss_cold and recovers through RB2 and Cc2. The READY margin (READY against the last time the current of M1 or M2 was more than 2% off its final value) is given per corner below.

.. image:: plots/wake_up.png

EN, READY and the drops on R1 and R2 against their settled values at tt, from the function bench on the extracted core (``make wake-up``, run on 2026-12-23 with the flow netlist of the sequencer). The drops overshoot after the precharge and are within 2% of their settled values from 491.5 ns (R1) and 534.8 ns (R2). EN rises at 251.5 ns and READY at 844.8 ns.

The register-transfer description of the sequencer resets its registers on the falling edge of EN. If CLK is stopped through the whole supply ramp and starts only when EN rises, a simulation of that description keeps its registers unknown until EN next falls, while the kit's flip-flops of the drawn netlist reset on the level of EN. The logic bench runs the ramp with CLK running, which is also how the function bench powers up.

Trim code
---------

The code selects one of eight taps of a resistor ladder that hangs from a replica of the common-source gate voltage and carries a current proportional to absolute temperature. One step is about 17 mV at 27 C. The code is 0 at every corner, because the transistor two-tone test of the whole analog macro gave the highest IIP3 there at all five corners (table below). The benches take the code from one table in benches/board.spice, which allows a code per corner.

Linearity
---------

IIP3 is judged on the real-number model at each corner's trim code. The model bench fits the model at each corner from the whole analog macro and then drives it with two tones at 1.00 and 1.01 GHz. From the sign-off run named under results per corner (extracted core, code 0):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - IIP3, model (dBm)
     - 5.42
     - -1.94
     - -3.50
     - 6.87
     - 8.16
   * - IIP3 of the fit run, transistors (dBm)
     - 5.42
     - -1.94
     - -3.50
     - 6.86
     - 8.16
   * - Gain at 1 GHz, model against transistors (dB)
     - 0.001
     - 0.005
     - 0.021
     - 0.003
     - 0.000

IIP3 against trim code, on the schematic core. The model column is ``make model-codes`` (one fit for every corner and code). The two-tone column is ``make twotone``, the longer transistor test (two levels of -30 and -25 dBm, 300 ns of settling, 2 ps steps, tones at 1.00 and 1.02 GHz), run at every code at tt and at the even codes elsewhere. The slope of IM3 against the fundamental was 2.96 to 3.19 in every two-tone run. Figures in dBm.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, model
     - tt, two-tone
     - ss_cold, model
     - ss_hot, model
     - ff_cold, model
     - ff_hot, model
   * - 0
     - 6.46
     - 6.69
     - -1.86
     - -2.90
     - 6.24
     - 7.86
   * - 1
     - 6.36
     - 6.58
     - -1.91
     - -2.92
     - 6.09
     - 7.77
   * - 2
     - 6.25
     - 6.46
     - -2.00
     - -2.95
     - 5.95
     - 7.67
   * - 3
     - 6.09
     - 6.31
     - -2.11
     - -2.99
     - 5.82
     - 7.56
   * - 4
     - 5.94
     - 6.15
     - -2.27
     - -3.04
     - 5.70
     - 7.46
   * - 5
     - 5.77
     - 5.97
     - -2.50
     - -3.12
     - 5.62
     - 7.35
   * - 6
     - 5.60
     - 5.80
     - -2.78
     - -3.22
     - 5.58
     - 7.25
   * - 7
     - 5.43
     - 5.63
     - -3.14
     - -3.38
     - 5.60
     - 7.17

.. image:: plots/iip3_codes.png

IIP3 falls steadily as the code rises at every corner, so the peak lies at code 0, the bottom of the trim range (at ff_cold the curve flattens above code 5). The static gm3 of the common-source pair (``make gm3``) places its null at codes 3 (tt, ff_cold) and 5 (ss_cold, ss_hot), three to five codes above the peak, and predicts an IIP3 of 20.5 to 23.8 dBm there, 14 to 26 dB above the whole circuit. At ff_hot the summed gm3 crosses zero only at code 7, above the intended range of 1 to 6 (listed on the pending list). The static null is not the peak because most of the IM3 of the whole circuit comes from second-order interaction: the difference tone and the products near 2 GHz on RF_IN reach the gates of M2 and M3 through Cc2 and Cc3 and mix in the pair, while the third-order term that M3 cancels is a small part. A higher code adds the gate drive of M3, which raises the gain by up to 0.45 dB and the second-order products with it. The model columns lie 0.2 dB below the two-tone columns at every code, because the fit run is shorter (100 ns of settling against 300 ns, and 4 ps steps against 2 ps). On the extracted core at tt the shorter settling alone took 0.11 dB off. On the extracted core IIP3 is about 1 dB lower than on the schematic (5.42 against 6.46 dBm at tt in the model, 5.55 against 6.69 dBm in the two-tone test).

Real-number model
-----------------

rtl/kisbal_model.sv has the pins of kisbal, with RF_IN, OUTP and OUTN as real voltages. It instantiates the sequencer (rtl/kisbal_seq.sv), so its wake-up is exact in cycles. In steps of 2 ps it computes, for the input x on RF_IN plus its noise:

* the bias envelope, e' = (1 - e)/tau after PD falls, and e = 0 while PD is high,
* each output's linear part through its own first-order pole, y' = 2 pi f_p (x - y),
* OUTP = rest_p + e (active_p - rest_p + gain_p y_p + a3 x^3 / 2), and OUTN likewise with gain_n and -a3 x^3 / 2, so that OUTP - OUTN = a1 x + a3 x^3 at low frequency with a1 = gain_p - gain_n,
* white noise at RF_IN with the input-referred density from .noise, from a seeded generator.

While PD is high, or VDD or IREF is absent, the outputs sit at their power-down levels. The parameters of each trim code come from a fit file of ``code name value`` lines, which the model bench writes in its run folder at each corner. The model refuses a code without a complete fit.

The fit uses three short runs of the analog cells on transistors at the corner and code:

* an operating point, an ac point and a .noise point at 1 GHz: the two complex gains from RF_IN give gain and pole of each output (the phase lag at 1 GHz sets the pole), the noise of the source referred to RF_IN gives the density, and the operating point gives the active output levels,
* a 750 ns transient from power-down with PD falling and a 125 ns precharge, as the sequencer drives them: the rest levels, and tau chosen so that the envelope comes within 2% of its final value when the drop on R1 does,
* a two-tone transient at -30 dBm per tone (1.00 and 1.02 GHz, 100 ns of settling, one 50 ns window, 4 ps steps): a3 from the worse IM3 sideband and the tone amplitude on RF_IN, with the sign of compression.

The fitted parameters at code 0 in the sign-off run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_p (V/V)
     - 4.79
     - 5.97
     - 5.40
     - 4.54
     - 3.75
   * - gain_n (V/V)
     - -4.48
     - -5.49
     - -4.97
     - -4.07
     - -3.41
   * - pole_p (GHz)
     - 2.21
     - 1.88
     - 1.44
     - 3.11
     - 2.43
   * - pole_n (GHz)
     - 2.18
     - 1.89
     - 1.44
     - 3.02
     - 2.38
   * - a3 (1/V2)
     - -41.6
     - -295.1
     - -286.8
     - -34.7
     - -15.8
   * - noise at RF_IN (nV/sqrt(Hz))
     - 0.481
     - 0.397
     - 0.591
     - 0.385
     - 0.597
   * - active_p (V)
     - 0.696
     - 0.429
     - 0.473
     - 0.926
     - 0.971
   * - active_n (V)
     - 0.659
     - 0.404
     - 0.430
     - 0.897
     - 0.924
   * - rest_p, rest_n (uV)
     - 0.002
     - 0.001
     - 0.079
     - 0.001
     - 1.511
   * - tau (ns)
     - 37.7
     - 40.1
     - 42.4
     - 36.1
     - 37.0

The model's two-tone test drives RF_IN with the source voltage scaled by the input gain of the ac point, at -40 and -30 dBm per tone, and reads IIP3 at the lower level and the fundamental gain. The noise is off in that test, because over one 100 ns window the noise in a DFT bin, estimated from the fitted density, is larger than the IM3 products at both levels. A model bench run took 2.6 to 4.0 minutes of one core per corner on the extracted core in the runs made here, depending on the load of the machine, almost all of it in the two-tone transient. model/kisbal_fit_tt.txt is the fit at tt, written by ``make model-fit`` and read by the logic bench. It matched the fit of the sign-off run exactly.

Noise
-----

Noise figures of every corner are in the results below. The largest contributors at the worst corner (ff_hot, code 0), from the per-device output of .noise on the schematic core at 1 GHz (``make noise-breakdown``), as shares of the output noise of the devices:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share
   * - M2
     - 44.5%
   * - R1
     - 19.9%
   * - followers (both)
     - 14.5%
   * - R2
     - 7.0%
   * - follower tails (both)
     - 6.1%
   * - bias and trim cells
     - 2.8%
   * - board choke
     - 2.5%
   * - MC, M3, M1 and M1C, output loads, others
     - 2.6%

The noise of M2 is not cancelled at the differential output and scales as its excess noise factor over gm2 Rs. No simulation carries gate resistance (the kit's nfet has rgatemod = 0 and the extraction is of capacitance only). Every finger row of the drawn core has a gate bar at both ends, and ``make noise-gate`` runs the schematic noise deck again with a series resistor at each gate, twice the distributed poly resistance of such fingers (M1 and M1C 7.5 ohm, M2 and MC 2 ohm, M3 3.5 ohm, each follower 2.5 ohm). The resistors added 0.09 to 0.11 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (dB)
     - With gate resistance (dB)
   * - tt
     - 3.93
     - 4.03
   * - ss_cold
     - 3.16
     - 3.26
   * - ss_hot
     - 4.60
     - 4.70
   * - ff_cold
     - 3.33
     - 3.43
   * - ff_hot
     - 4.94
     - 5.04
   * - ss, low resistors, 1.62 V, 105 C
     - 5.21
     - 5.30

These runs used the trim codes of the table before the two-tone sweep (4 at tt, 6, 5 and 3 at ss_cold, ss_hot and ff_cold, 0 at ff_hot) and the wire-load estimates, not the extracted core.

Crossings
---------

The shortest bench of each block was run once at the crossings of the specification's ranges, outside CI, with ``make crossings`` (signoff/records/kisbal_records.toml, extracted core, trim codes of the table before the two-tone sweep, which select by supply and temperature). Every figure meets the limit that the specification sets at the corners, and no case needed its own row. Power is a limit at tt only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, passives, VDD, temperature
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Imbalance (dB)
     - Phase (deg)
     - Tone gain (dB)
     - READY margin (ns)
     - Power (mW)
     - Standby (uA)
     - Floating
   * - ss_rlow_cold_lv
     - ss, low, 1.62 V, -40 C
     - 16.9
     - -8.08
     - 3.54
     - 0.19
     - 6.4
     - 17.7
     - 253
     - 17.0
     - 0.88
     - 0
   * - ss_rlow_cold_hv
     - ss, low, 1.98 V, -40 C
     - 17.5
     - -8.15
     - 3.49
     - 0.55
     - 3.9
     - 18.0
     - 356
     - 22.4
     - 1.31
     - 0
   * - ss_rlow_hot_lv
     - ss, low, 1.62 V, 105 C
     - 14.7
     - -7.97
     - 5.25
     - 0.41
     - 6.4
     - 16.2
     - 295
     - 17.4
     - 1.02
     - 0
   * - ss_rlow_hot_hv
     - ss, low, 1.98 V, 105 C
     - 15.6
     - -8.15
     - 5.15
     - 0.64
     - 5.0
     - 16.6
     - 301
     - 22.7
     - 1.46
     - 0
   * - ff_rhigh_cold_lv
     - ff, high, 1.62 V, -40 C
     - 19.4
     - -7.80
     - 2.88
     - 0.40
     - 8.3
     - 20.6
     - 235
     - 17.8
     - 1.11
     - 0
   * - ff_rhigh_cold_hv
     - ff, high, 1.98 V, -40 C
     - 20.2
     - -7.87
     - 2.91
     - 0.71
     - 6.8
     - 21.1
     - 328
     - 23.5
     - 1.53
     - 0
   * - ff_rhigh_hot_lv
     - ff, high, 1.62 V, 105 C
     - 16.1
     - -7.86
     - 4.36
     - 0.73
     - 7.9
     - 18.4
     - 200
     - 18.1
     - 1.53
     - 0
   * - ff_rhigh_hot_hv
     - ff, high, 1.98 V, 105 C
     - 17.4
     - -8.06
     - 4.30
     - 0.87
     - 7.9
     - 19.0
     - 283
     - 23.8
     - 1.68
     - 0
   * - ff_hot_lv
     - ff, low, 1.62 V, 105 C
     - 14.6
     - -7.99
     - 5.01
     - 0.71
     - 6.2
     - 15.9
     - 293
     - 18.3
     - 1.53
     - 0
   * - ss_cold_hv
     - ss, high, 1.98 V, -40 C
     - 19.7
     - -7.98
     - 3.13
     - 0.49
     - 6.9
     - 20.7
     - 349
     - 22.3
     - 1.31
     - 0
   * - tt_cold
     - tt, typical, 1.8 V, -40 C
     - 18.5
     - -8.02
     - 3.20
     - 0.47
     - 6.2
     - 19.4
     - 356
     - 20.0
     - 1.23
     - 0
   * - tt_hot
     - tt, typical, 1.8 V, 105 C
     - 16.5
     - -8.03
     - 4.68
     - 0.45
     - 7.4
     - 18.0
     - 276
     - 20.4
     - 1.39
     - 0

Sequencer
---------

The sequencer is taken through the stock OpenROAD flow on sky130hd (scripts/flow.sh) with a 31.25 ns clock, a derate of 0.95 early and 1.05 late, and the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The clock tree is built from clkbuf_1 without insertion delay, because the first stock tree drew 13.29 uA in power-down (design failures). The flow's final netlist (6_final.cdl, 58 cell instances of which 13 are taps, 491.7 um2 of cells in a 40 um die) is the sequencer of every transistor bench, so the logic on transistors is the logic that is drawn. From the flow bench of the sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing and DRC violations (with antenna)
     - 0
   * - setup slack, slow corner
     - 27.58 ns
   * - hold slack, slow corner
     - 0.708 ns
   * - setup slack, fast corner
     - 30.33 ns
   * - hold slack, fast corner
     - 0.209 ns

The logic bench (tb/kisbal_logic.sv) runs the register-transfer description with the real-number model fitted at tt in Icarus. It checks every output 1 ns after every CLK edge against the counts above, watches READY for any rise before its count, drops EN in synchronisation, precharge, settling and after READY, applies EN glitches shorter than a cycle, stops CLK after READY, ramps VDD with EN low and every register unknown, compares the outputs with their fitted rest levels at every model step while PD is high, and measures the gain at 1 GHz from READY on against the fit (18.50 dB against 18.53 dB). It read 0 failed checks in the sign-off run, and with the planted fault seq_settle_short (READY one cycle early) it read 10 in the fault check of the same run. The reset test (tb/kisbal_seq_reset_tb.sv) runs the sequencer in Icarus with every register unknown and EN low, with CLK stopped and with CLK running, and counts unknown outputs: 0.

Drawn core
----------

The core (M1 to the followers) is drawn by layout/kisbal_core.py and measures 115.0 by 88.2 um (10,139 um2, kisbal_core.area_um2 of the sign-off run). Bias and trim stay schematic, and the sequencer is placed and routed on its own by its flow. The core passes Magic and KLayout DRC with no error and matches its schematic in Netgen, and every row of the specification is simulated with the core extracted (capacitance only).

.. image:: plots/kisbal_core_layout.png

The picture is made from the built GDS by layout/plot.py (``make layout-plot``).

Results per corner
------------------

Every figure below comes from the ``signoff run signoff/kisbal.toml`` that ``.ci/run`` made on a clean clone on 2026-12-23, with the core extracted from its layout (capacitance only), the bias and trim cells as schematics and the sequencer from its flow netlist, at trim code 0. IIP3 and the gain agreement come from the real-number model fitted in that run. Power at tt is 19.9 mW. The mismatch rows (20 samples) gave at most 1.40 dB and 7.6 degrees at tt and 1.55 dB and 10.9 degrees at ss_cold and ss_hot. The power-down current includes the clock tree of the flow netlist, which keeps switching while EN is low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain, 0.4 to 2.4 GHz (dB)
     - 17.4
     - 18.4
     - 15.5
     - 17.8
     - 15.4
   * - S11 (dB)
     - -8.17
     - -8.08
     - -8.04
     - -8.22
     - -8.21
   * - Noise figure at 1 GHz (dB)
     - 3.96
     - 3.23
     - 4.73
     - 3.31
     - 4.89
   * - Gain imbalance (dB)
     - 0.74
     - 0.86
     - 0.85
     - 1.11
     - 0.96
   * - Phase imbalance (deg)
     - 6.4
     - 9.3
     - 9.1
     - 4.1
     - 5.3
   * - Tone gain after READY (dB)
     - 18.5
     - 20.1
     - 18.5
     - 18.2
     - 16.4
   * - Wake-up (ns)
     - 593
     - 594
     - 594
     - 593
     - 593
   * - READY margin (ns)
     - 310
     - 296
     - 283
     - 325
     - 310
   * - READY margin, 1 ohm choke (ns)
     - 277
     - 351
     - 184
     - 314
     - 297
   * - Power-down current (uA)
     - 2.45
     - 1.92
     - 2.00
     - 2.80
     - 3.16
   * - Floating nets in power-down
     - 0
     - 0
     - 0
     - 0
     - 0
   * - IIP3, model (dBm)
     - 5.42
     - -1.94
     - -3.50
     - 6.87
     - 8.16
   * - Model against transistors, gain at 1 GHz (dB)
     - 0.001
     - 0.005
     - 0.021
     - 0.003
     - 0.000

Figures
-------

.. image:: plots/ac_corners.png

Differential gain and S11 at the five corners, from the ac bench of the sign-off run named above (extracted core). The plot is generated by scripts/plot_ac.py (``make plots``). The dashed lines are the limits of the specification and the shaded band is 0.4 to 2.4 GHz.

.. image:: plots/nf_corners.png

Noise figure from 0.4 to 2.4 GHz at the five corners, from the noise_band bench of signoff/records/kisbal_records.toml (``make noise-band``, extracted core, code 0, run on 2026-12-23), plotted by scripts/plot_noise.py. The specification sets the noise figure at 1 GHz only, where the worst corner reads 4.89 dB. Toward the band edges the hot corners pass 5.5 dB: ss_hot reaches 5.79 dB at 0.4 GHz and 6.44 dB at 2.4 GHz, ff_hot 6.06 dB at 0.4 GHz and 6.10 dB at 2.4 GHz. The worst points of tt, ss_cold and ff_cold are 5.03, 4.23 and 4.45 dB.

The curve of IIP3 against trim code is shown under linearity and the wake-up waveform under power-up and wake-up.
