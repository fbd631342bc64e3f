kisbal datasheet
================

kisbal is a wideband balun-LNA hard macro for SKY130 at 1.8 V. It takes a single-ended 50 ohm signal at RF_IN and drives a differential mixer input from 0.4 to 2.4 GHz. A common-gate input device matches the source, and an AC-coupled common-source pair gives the inverted output while cancelling the noise and distortion of the input device. An auxiliary device in weak inversion, set by a three-bit trim, nulls the third-order transconductance of the common-source device (derivative superposition). Source followers drive the mixer. A sequencer releases the power-down clamps, precharges the bias nodes and raises READY after a fixed count of clock cycles.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - RF_IN
     - analog in
     - 50 ohm input; needs a DC path to VSS through a board choke (25 nH with a Q of 8 at 1 GHz in every bench)
   * - OUTP, OUTN
     - analog out
     - in phase and in antiphase with RF_IN; each is specified into 2 kohm in parallel with 200 fF
   * - IREF
     - analog in
     - 100 uA sunk into the pin from a source with compliance up to VDD (the pin sits near 0.93 V at 27 C); open in power-down, where the pin rises to the source's rail
   * - CLK
     - digital in
     - 32 MHz; must run from EN rising until READY
   * - EN
     - digital in
     - asynchronous enable; low is power-down and the only reset
   * - TRIM[2:0]
     - digital in
     - static code for the gate bias of the auxiliary device (table below)
   * - READY
     - digital out
     - high once the currents of the input and common-source devices have settled; held low by EN, also while VDD ramps
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 105 C

Power-up and wake-up
--------------------

EN must be held low while VDD ramps, because EN low is the only reset of the sequencer. With EN low every bias node is held at a rail and the macro draws leakage only, and READY and PD_B are gated by EN itself, so no power-up state of the flip-flops reaches the pins. After EN rises, the enable passes a two-stage synchroniser, the clamps release, the bias nodes are precharged for 4 cycles, and READY rises 12 cycles after the precharge ends.

.. list-table::
   :header-rows: 1

   * - Step
     - Time after EN rises
   * - power-down released (PD falls)
     - 2 to 3 CLK cycles
   * - precharge (PRE high)
     - 4 CLK cycles
   * - READY rises
     - 18 to 19 CLK cycles (594 ns at 32 MHz in the function bench at every corner)
   * - back to power-down after EN falls
     - immediate, asynchronous

The settle phase is 12 cycles long because G2 leaves the precharge up to 12 mV from its final value at ss_cold and recovers through RB2 and Cc2. The READY margin (READY against the last time the current of M1 or M2 was more than 2% off its final value) is given per corner below.

Trim code
---------

The code selects one of eight taps of a resistor ladder that hangs from a replica of the common-source gate voltage and carries a current proportional to absolute temperature. One step is about 17 mV at 27 C. The code is 0 at every corner, because the transistor two-tone test of the whole analog macro gave the highest IIP3 there at all five corners (table below). The benches take the code from one table in benches/board.spice, which allows a code per corner.

Linearity
---------

IIP3 of the whole analog macro on transistors (schematic core with the bias and trim cells) from ``make twotone``: two tones at 1.00 and 1.02 GHz of -30 and -25 dBm available power each, the worse IM3 sideband, IIP3 from the -30 dBm level. The slope of IM3 against the fundamental was 2.96 to 3.19 in every run. Figures in dBm.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - 6.69
     - -1.89
     - -3.00
     - 6.42
     - 8.08
   * - 1
     - 6.58
     -
     -
     -
     -
   * - 2
     - 6.46
     - -2.03
     - -3.04
     - 6.13
     - 7.89
   * - 3
     - 6.31
     -
     -
     -
     -
   * - 4
     - 6.15
     - -2.33
     - -3.12
     - 5.86
     - 7.66
   * - 5
     - 5.97
     -
     -
     -
     -
   * - 6
     - 5.80
     - -2.85
     - -3.29
     - 5.74
     - 7.45
   * - 7
     - 5.63
     -
     -
     -
     -

IIP3 falls steadily as the code rises, so the peak lies at or below the bottom of the trim range. The static gm3 of the common-source pair (``make gm3``) places its null at codes 3 (tt, ff_cold) and 5 (ss_cold, ss_hot) and predicts an IIP3 of 20.5 to 23.8 dBm there, 14 to 26 dB above the whole circuit. At ff_hot the summed gm3 crosses zero only at code 7, above the intended range of 1 to 6 (listed on the pending list). Most of the IM3 of the whole circuit comes from second-order interaction: the difference tone and the products near 2 GHz on RF_IN reach the gates of M2 and M3 through Cc2 and Cc3 and mix in the pair, while the third-order term that M3 cancels is a small part. A higher code adds the gate drive of M3, which raises the gain by up to 0.45 dB and the second-order products with it. A run of the extracted core at tt gave 5.55, 5.30 and 4.85 dBm at codes 0, 4 and 7, about 1 dB below the schematic. The specification judges IIP3 on the real-number model, which is not built yet.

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

Drawn core
----------

The core (M1 to the followers) is drawn by layout/kisbal_core.py and measures 115.0 by 88.2 um (10,139 um2, kisbal_core.area_um2 of the sign-off run). Bias, trim and the sequencer stay schematic. The core passes Magic and KLayout DRC with no error and matches its schematic in Netgen, and every row of the specification is simulated with the core extracted (capacitance only).

.. image:: plots/kisbal_core_layout.png

The picture is made from the built GDS by layout/plot.py (``make layout-plot``).

Results per corner
------------------

Every figure below comes from the ``signoff run signoff/kisbal.toml`` that ``.ci/run`` made on a clean clone on 2026-12-23, with the core extracted from its layout (capacitance only) and the bias, trim and sequencer cells as schematics, at trim code 0. Power at tt is 19.9 mW. The mismatch rows (20 samples) gave at most 1.40 dB and 7.6 degrees at tt and 1.55 dB and 10.9 degrees at ss_cold and ss_hot.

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
     - 594
     - 594
     - 594
     - 593
     - 593
   * - READY margin (ns)
     - 302
     - 289
     - 266
     - 322
     - 310
   * - READY margin, 1 ohm choke (ns)
     - 273
     - 350
     - 176
     - 311
     - 297
   * - Power-down current (uA)
     - 1.28
     - 0.88
     - 1.01
     - 1.53
     - 1.68
   * - Floating nets in power-down
     - 0
     - 0
     - 0
     - 0
     - 0

Figures
-------

.. image:: plots/ac_corners.png

Differential gain and S11 at the five corners, from the ac bench of the sign-off run named above (extracted core). The plot is generated by scripts/plot_ac.py (``make plots``). The dashed lines are the limits of the specification and the shaded band is 0.4 to 2.4 GHz.
