kisbal datasheet
================

kisbal is a wideband balun-LNA hard macro for SKY130 at 1.8 V. It takes a single-ended 50 ohm signal at RF_IN and drives a differential mixer input from 0.4 to 2.4 GHz. A common-gate input device matches the source, and an AC-coupled common-source pair gives the inverted output while cancelling the noise and distortion of the input device. An auxiliary device in weak inversion beside the common-source device, biased by a three-bit trim, adds a positive third-order transconductance against the negative one of the common-source device (derivative superposition); in the present circuit it does not raise the IIP3 of the macro, which reads 0.2 to 1.0 dB more with the auxiliary device switched off (under linearity). Source followers drive the mixer. A sequencer releases the power-down clamps, precharges the bias nodes and raises READY after a fixed count of clock cycles. A real-number model in SystemVerilog, fitted at each corner from the transistors, stands for the macro in system simulation.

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
     - 0.40 to 0.94 V common mode when enabled (table below), near VSS in power-down
     - in phase and in antiphase with RF_IN; each is specified into 2 kohm in parallel with 200 fF
   * - IREF
     - analog in
     - near 0.86 V at 27 C when enabled, VDD in power-down
     - 100 uA sunk into the pin from a source with compliance up to VDD; the source may stay on or be switched off while EN is low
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

The outputs sit at the source of the followers, so their common mode follows VDD and the threshold of the followers. The table gives the operating point of the ac bench in the sign-off run named under results per corner (core extracted for capacitance, trim code 0). The offset is OUTP minus OUTN with no signal. It is the difference between the drops on R2 and R1 (0.485 and 0.386 V at tt in the same operating point). Across the 20 mismatch samples at tt in the same run the offset spread from 5.5 to 152.2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUTP (V)
     - OUTN (V)
     - Common mode (V)
     - Offset (mV)
   * - tt
     - 0.708
     - 0.616
     - 0.662
     - 92.7
   * - ss_cold
     - 0.442
     - 0.358
     - 0.400
     - 84.5
   * - ss_hot
     - 0.481
     - 0.376
     - 0.428
     - 105.3
   * - ff_cold
     - 0.938
     - 0.864
     - 0.901
     - 73.7
   * - ff_hot
     - 0.981
     - 0.889
     - 0.935
     - 91.3

In power-down the drain switches open and the follower tails pull both outputs to VSS (at most 0.7 uV in the wake-up runs of the model bench in the same sign-off run). A PMOS device on PD_B pulls IREF, and with it the tail bias VBF, to VDD, so the tails stay on and the bias nodes stay at a rail also when the reference source is switched off while EN is low.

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
     - 19th (593 to 594 ns at 32 MHz in the function bench of the sign-off run at every corner)
   * - back to power-down after EN falls
     - immediate, asynchronous

The settle phase is 12 cycles long because G2 leaves the precharge up to 12 mV from its final value at ss_cold and recovers through RB2 and Cc2. The READY margin (READY against the last time the current of M1 or M2 was more than 2% off its final value) is given per corner below.

.. image:: plots/wake_up.png

EN, READY and the drops on R1 and R2 against their settled values at tt, from the function bench on the core extracted for capacitance (``make wake-up`` on 2026-12-24, present circuit, with the flow netlist of the sequencer). The drops overshoot after the precharge and are within 2% of their settled values from 492.3 ns (R1) and 575.2 ns (R2). EN rises at 251.5 ns and READY at 844.8 ns. The function bench of the sign-off run read the same times at tt.

The register-transfer description of the sequencer resets its registers on the falling edge of EN. If CLK is stopped through the whole supply ramp and starts only when EN rises, a simulation of that description keeps its registers unknown until EN next falls, while the kit's flip-flops of the drawn netlist reset on the level of EN. The logic bench runs the ramp with CLK running, which is also how the function bench powers up.

Trim code
---------

The code selects one of eight taps of a resistor ladder that hangs from a replica of the common-source gate voltage and carries a current proportional to absolute temperature. One step is about 17 mV at 27 C. The code is 0 at every corner. The benches take the code from one table in benches/board.spice, which allows a code per corner. IIP3 at that code, from the model bench of the sign-off run named under results per corner (core extracted for capacitance):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3, choke of 19.6 ohm at DC (dBm)
     - IIP3, choke of 1 ohm at DC (dBm)
   * - tt
     - 0
     - 5.43
     - 5.02
   * - ss_cold
     - 0
     - 2.12
     - 1.76
   * - ss_hot
     - 0
     - 0.08
     - -0.16
   * - ff_cold
     - 0
     - 6.88
     - 7.92
   * - ff_hot
     - 0
     - 8.02
     - 7.47

Code 0 is the code of the highest IIP3 in the transistor two-tone sweep of the whole analog macro (``make twotone``, extracted core, under linearity) at ss_cold, ss_hot, ff_cold and ff_hot. At tt code 1 read 0.004 dB above code 0 and code 2 0.011 dB below it, inside the 0.02 to 0.04 dB by which the step size of the run moves the figure, so tt keeps code 0. It is the lowest bias of M3 in the trim range: with M3 switched off the macro reads more IIP3 still at every corner (under linearity).

Linearity
---------

IIP3 is judged on the real-number model at each corner's trim code. The model bench fits the model at each corner from the whole analog macro and then drives it with two tones at 1.00 and 1.01 GHz. The table comes from the model bench of the sign-off run named under results per corner (core extracted for capacitance, code 0). The transistor rows are the fit's own two-tone runs at -30 and -35 dBm per tone, and the band-edge rows compare the model with the ac sweep of the fit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - IIP3, model (dBm)
     - 5.43
     - 2.12
     - 0.08
     - 6.88
     - 8.02
   * - IIP3, model, choke of 1 ohm (dBm)
     - 5.02
     - 1.76
     - -0.16
     - 7.92
     - 7.47
   * - IIP3 at -30 dBm, transistors (dBm)
     - 5.41
     - 2.11
     - 0.05
     - 6.86
     - 8.01
   * - IIP3 at -35 dBm, transistors (dBm)
     - 5.18
     - 2.28
     - 0.16
     - 6.86
     - 8.13
   * - IM3 slope from -35 to -30 dBm, transistors
     - 2.91
     - 3.07
     - 3.05
     - 3.00
     - 3.05
   * - IM3 slope from -40 to -30 dBm, model
     - 3.00
     - 3.00
     - 3.01
     - 3.00
     - 3.00
   * - Gain at 1 GHz, transistors (dB)
     - 18.39
     - 19.89
     - 18.48
     - 18.32
     - 16.66
   * - Gain at 1 GHz, model against transistors (dB)
     - 0.014
     - 0.021
     - 0.035
     - 0.009
     - 0.010
   * - Gain at 0.4 GHz, model against ac sweep (dB)
     - 0.044
     - 0.048
     - 0.058
     - 0.041
     - 0.044
   * - Gain at 2.4 GHz, model against ac sweep (dB)
     - 0.048
     - 0.034
     - 0.016
     - 0.063
     - 0.055
   * - Fitted response against ac sweep, worst over the band (dB)
     - 0.047
     - 0.046
     - 0.056
     - 0.062
     - 0.053

With a choke of 1 ohm at DC the model bench runs the -30 dBm level alone, so that run has no slope. The slope of IM3 against the fundamental rises above -30 dBm at the slow corners, because a fifth-order term sets in. In transistor two-tone runs at ss_hot on the schematic core of an earlier circuit, outside CI and not run again, it read 3.13 from -35 to -30 dBm, 3.46 from -30 to -25 dBm and 3.81 from -25 to -20 dBm.

IIP3 against trim code, with M3 switched off beside it, was run again on the present circuit on 2026-12-24, outside CI, on the core extracted for capacitance with its parallel fingers merged (bias and trim as schematics). The two-tone columns are ``make twotone``, the longer transistor test (two levels of -30 and -25 dBm per tone, 300 ns of settling, 2 ps steps, tones at 1.00 and 1.02 GHz), at every code at tt and at the even codes elsewhere. The model columns are ``make model-codes`` (one fit for every corner and code, choke of 19.6 ohm at DC). The row M3 off is ``make m3-off``: the same two-tone run at the datasheet code, repeated on a copy of its netlist in which the gate of M3 is moved from G3 to VSS, so that M3 keeps its capacitances but conducts nothing. The slope of IM3 against the fundamental was 3.01 to 3.08 in the two-tone runs at tt and the fast corners, and 3.19 to 3.50 at the slow corners, where a fifth-order term sets in above -30 dBm. Figures in dBm.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, model
     - tt, two-tone
     - ss_cold, model
     - ss_cold, two-tone
     - ss_hot, model
     - ss_hot, two-tone
     - ff_cold, model
     - ff_cold, two-tone
     - ff_hot, model
     - ff_hot, two-tone
   * - 0
     - 5.43
     - 5.49
     - 2.12
     - 2.10
     - 0.08
     - 0.01
     - 6.88
     - 7.09
     - 8.02
     - 8.18
   * - 1
     - 5.42
     - 5.49
     - 2.07
     -
     - 0.00
     -
     - 6.78
     -
     - 8.00
     -
   * - 2
     - 5.42
     - 5.48
     - 1.97
     - 1.94
     - -0.11
     - -0.17
     - 6.71
     - 6.92
     - 7.97
     - 8.13
   * - 3
     - 5.35
     - 5.44
     - 1.82
     -
     - -0.28
     -
     - 6.65
     -
     - 7.92
     -
   * - 4
     - 5.29
     - 5.38
     - 1.57
     - 1.52
     - -0.54
     - -0.57
     - 6.62
     - 6.83
     - 7.86
     - 8.03
   * - 5
     - 5.20
     - 5.32
     - 1.19
     -
     - -0.90
     -
     - 6.61
     -
     - 7.80
     -
   * - 6
     - 5.09
     - 5.18
     - 0.58
     - 0.50
     - -1.42
     - -1.43
     - 6.62
     - 6.83
     - 7.72
     - 7.88
   * - 7
     - 4.93
     - 5.03
     - -0.44
     -
     - -2.10
     -
     - 6.65
     -
     - 7.62
     -
   * - M3 off
     -
     - 5.75
     -
     - 2.33
     -
     - 0.22
     -
     - 8.05
     -
     - 8.71

.. image:: plots/iip3_codes.png

What M3 does: it adds a positive third-order transconductance and a little gain to the common-source pair, 0.60 dB from code 0 to code 7 at tt and up to 0.56 dB at ss_cold in the two-tone runs. What it does not do: it does not raise the IIP3 of the macro. At the datasheet code, the lowest bias in the trim range, the macro reads less IIP3 than with M3 switched off at every corner, by 0.27 dB at tt, 0.23 dB at ss_cold, 0.21 dB at ss_hot, 0.96 dB at ff_cold and 0.53 dB at ff_hot, and every higher code lowers IIP3 further (at tt codes 0 to 2 lie within 0.02 dB, and at ff_cold the curve is level above code 4). The aim of a code inside 1 to 6 that beats M3 switched off by at least 1 dB at every corner is not met, and stands on the pending list with these figures.

The cause was measured on the schematic (design failures; signoff/records/m3_against_m3_off). Most of the IM3 of the macro comes from second-order interaction: the difference tone and the products near 2 GHz on RF_IN reach the gates of M2 and M3 through Cc2 and Cc3 and mix in the pair's second-order transconductance. M2 runs in moderate inversion, where that term is large and its third-order term small, and M3 in weak inversion adds to the mixing more than its third-order term cancels. With M2 at two to four times the current per finger, M3 raised IIP3 at tt by 1.2 to 2.9 dB, but that costs gain balance, noise figure and headroom, or more than 24 mW. At the slow corners the followers set IIP3: on the schematic at ss_hot the outputs read 5 to 6 dB less than the drains, and ideal tail currents in place of the follower tails (a probe) raised IIP3 there from 1.97 to 7.40 dBm with M3 switched off. With M2 at twice the current per finger and behavioural followers (also a probe), M3 raised IIP3 at ss_hot by 1.74 dB: M3 can earn its place only with both changes, and neither was found within the other rows.

The schematic reads more IIP3 than the extraction: ``make m3-off M3_OFF_VIEW=--schematic M3_OFF_CORNERS=tt`` gave 8.24 dBm at code 0 and 9.33 dBm with M3 switched off, 2.75 and 3.58 dB above the extracted core. The model columns lie 0.01 to 0.21 dB from the two-tone columns, because the fit run is shorter (100 ns of settling against 300 ns, 4 ps steps against 2 ps, one level).

The sweep with a choke of 1 ohm at DC (``make model-codes MODEL_CODES_DCR=1``) was run on an earlier circuit for tt at code 0 only, where the model gave 9.09 dBm on the schematic core, and was not run again.

``make gm3`` (extracted core, run again on 2026-12-24) finds no zero crossing of the summed static gm3 of M2 and M3 over the swept M3 bias, from 0.1 V below the lowest tap to 0.1 V above the highest, at any corner. At ff_hot, where the question was left open, the sum runs from -272 mA/V3 at the bottom of the sweep to -56 mA/V3 at the top: no null there either. The sum runs from -605 to -52 mA/V3 at tt, -1304 to -4.6 at ss_cold, -728 to -85 at ss_hot and -795 to -118 at ff_cold, because M2 runs 6.7 mA at a higher overdrive than M3 can cancel in weak inversion. The stretch row gm3_null_code of that record is therefore unmet at every corner and is on the pending list. On this circuit the static null would not mark the best code in any case, since the static term carries a small part of the IM3.

Real-number model
-----------------

rtl/kisbal_model.sv has the pins of kisbal, with RF_IN, OUTP and OUTN as real voltages. It instantiates the sequencer (rtl/kisbal_seq.sv), so its wake-up is exact in cycles. In steps of 2 ps it computes, for the input x on RF_IN plus its noise:

* the bias envelope, e' = (1 - e)/tau after PD falls, and e = 0 while PD is high,
* each output's linear part through a pole pair of its own, y'' = w^2 (x - y) - (w/q) y' with w = 2 pi pole_p and q = q_p for OUTP (pole_n and q_n for OUTN), solved exactly over each step,
* a zero on each output, z = y + lead y', where a negative lead (lead_p, lead_n) is a zero in the right half-plane,
* OUTP = rest_p + e (active_p - rest_p + gain_p z_p + a3 x^3 / 2), and OUTN likewise with gain_n and -a3 x^3 / 2, so that OUTP - OUTN = a1 x + a3 x^3 at low frequency with a1 = gain_p - gain_n,
* white noise at RF_IN with the input-referred density from .noise, from a seeded generator.

While PD is high, or VDD or IREF is absent, the outputs sit at their power-down levels. The parameters of each trim code come from a fit file of ``code name value`` lines, which the model bench writes in its run folder at each corner. The model refuses a code without all fifteen parameters, and stops on a pole pair with a natural frequency or q that is not positive.

The fit uses these short runs of the analog cells on transistors at the corner and code:

* an operating point, an ac sweep from 0.4 to 2.4 GHz in 100 MHz steps and a .noise point at 1 GHz. The gain, pole pair and zero of each output are fitted by least squares to its complex gain from RF_IN over the sweep, weighted toward the relative error of the gain. The noise of the source referred to RF_IN gives the density, and the operating point gives the active output levels.
* a 750 ns transient from power-down with PD falling and a 125 ns precharge, as the sequencer drives them, which gives the rest levels, and tau chosen so that the envelope comes within 2% of its final value when the drop on R1 does.
* two two-tone transients side by side, at -30 dBm per tone (fit) and at -35 dBm per tone (check), each with tones at 1.00 and 1.02 GHz, 100 ns of settling, one 50 ns window and 4 ps steps. a3 comes from the worse IM3 sideband of the fit level and the tone amplitude on RF_IN, with the sign of compression. The slope of IM3 against the fundamental from -35 to -30 dBm must lie between 2.7 and 3.3 (row fit_im3_slope). The check level lies inside the span of the model's own two-tone runs (-40 and -30 dBm), so the cubic law is checked where the model is used. The runs with a choke of 1 ohm at DC, whose rows need IIP3 alone, run the fit level only.

The model's two-tone test drives RF_IN with the source voltage scaled by the input gain of the ac sweep at 1 GHz, at -40 and -30 dBm per tone, and reads IIP3 at the lower level and the fundamental gain. Two more runs at -40 dBm put one tone on each band edge (0.40 and 0.41 GHz, 2.39 and 2.40 GHz), and the model's gain at the edge is compared with the differential gain of the ac sweep (rows model_gain_agreement_low and model_gain_agreement_high). The noise is off in these runs, because over one 100 ns window the noise in a DFT bin, estimated from the fitted density, is larger than the IM3 products at both levels.

The fitted parameters at code 0 in the sign-off run named under results per corner (core extracted for capacitance):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_p (V/V)
     - 4.29
     - 5.13
     - 4.43
     - 4.25
     - 3.45
   * - gain_n (V/V)
     - -4.09
     - -4.82
     - -4.12
     - -3.99
     - -3.42
   * - pole_p (GHz)
     - 2.68
     - 2.45
     - 2.19
     - 3.12
     - 2.79
   * - q_p
     - 0.748
     - 0.759
     - 0.753
     - 0.738
     - 0.735
   * - lead_p (ps)
     - 11.49
     - 11.40
     - 10.80
     - 18.51
     - 15.01
   * - pole_n (GHz)
     - 3.61
     - 3.22
     - 2.78
     - 4.63
     - 3.88
   * - q_n
     - 0.639
     - 0.648
     - 0.637
     - 0.645
     - 0.632
   * - lead_n (ps)
     - 0.98
     - 2.32
     - 2.24
     - 1.47
     - 1.80
   * - a3 (1/V2)
     - -41.1
     - -113.2
     - -125.9
     - -34.9
     - -17.0
   * - noise at RF_IN (nV/sqrt(Hz))
     - 0.482
     - 0.397
     - 0.600
     - 0.382
     - 0.595
   * - active_p (V)
     - 0.708
     - 0.442
     - 0.481
     - 0.938
     - 0.981
   * - active_n (V)
     - 0.616
     - 0.358
     - 0.376
     - 0.864
     - 0.889
   * - rest_p, rest_n (nV)
     - 1.14
     - 0.515
     - 37.2
     - 0.449
     - 701
   * - tau (ns)
     - 38.0
     - 40.4
     - 40.8
     - 36.7
     - 37.1

A model bench run took 59 to 88 s in the sign-off run (by the times of the files in its folders), most of it in the transistor two-tone transients, against the 20 minutes that the bench allows. model/kisbal_fit_tt.txt is the fit at tt, taken from the model bench at tt of the clean run before this one on the same circuit, and read by the logic bench, which found 0 failed checks with it in this run (row logic_bench).

The model leaves out the following, and results that depend on them must come from the transistor benches:

* Its output is a cubic of the RF_IN voltage, with a3 fitted from the two-tone test at -30 dBm per tone and checked to rise 3 dB per dB down to -35 dBm. It gives no second-order products (difference tone, second harmonics, IM2) and no fifth-order term. At the slow corners the IM3 of the transistors rises faster than cubic above -30 dBm, so above that level the model overstates the intercept and understates compression.
* The cubic has no memory and is fitted at 1 GHz only, so its IM3 does not change with tone spacing or frequency.
* The input noise is white at its density at 1 GHz, although the noise figure of the transistors rises toward the band edges (figures, below).
* The input match is carried only as the input gain.

Noise
-----

Noise figures of every corner, with the core extracted for capacitance and with wire resistance, are in the results below. The highest noise figure is 5.92 dB, with wire resistance at ss_rlow_hot_lv (ss, low resistors, 1.62 V, 105 C), and Noise budget gives the share of every device and of the wiring there, from the noise bench of signoff/kisbal_core_rc.toml (``make noise-budget``, core extracted with wire resistance, code 0).

The table below is the earlier breakdown at ff_hot, code 0, from the per-device output of .noise on the schematic core at 1 GHz (``make noise-breakdown``), as shares of the output noise of the devices. It was run on an earlier circuit, before M2's current and fingers, R2 and the follower tails changed, and was not run again:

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

The noise of M2 is not cancelled at the differential output and scales as its excess noise factor over gm2 Rs. The kit's nfet has rgatemod = 0, so the schematic and the core extracted for capacitance carry no gate resistance. The core extracted with wire resistance carries the poly of the gate fingers and bars, and its noise figures in the results below include it. Every finger row of the drawn core has a gate bar at both ends, the followers included, and M2 and MC are drawn in 2 um fingers to keep the gate resistance of M2 low.

Before the core was extracted with wire resistance, ``make noise-gate`` ran the schematic noise deck again with a series resistor at each gate, twice the distributed poly resistance of fingers contacted at both ends (M1 and M1C 7.5 ohm, M2 and MC in 4 um fingers 2 ohm, M3 3.5 ohm, each follower 2.5 ohm). The resistors added 0.09 to 0.11 dB. This record was run on an earlier circuit, before M2's current and fingers, R2 and the follower tails changed, with the trim codes of the table before the two-tone sweep (4 at tt, 6, 5 and 3 at ss_cold, ss_hot and ff_cold, 0 at ff_hot) and the wire-load estimates, and was not run again:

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

Crossings
---------

The shortest bench of each block was run once at the crossings of the specification's ranges, outside CI, with ``make crossings`` (signoff/records/kisbal_records.toml, extracted core, trim codes of the table before the two-tone sweep, which select by supply and temperature). This record was run on an earlier circuit, before M2's current and fingers, R2, the follower tails and the supply straps of the drawn core changed, and was not run again. On that circuit every figure met the limit that the specification sets at the corners. Power is a limit at tt only. The standby column is the power-down current with the clock running, from the same plain cell netlists as under results per corner, so it too is low for a chip. The core extracted with wire resistance of the present circuit runs eight of these crossings in CI (results per corner), where the noise figure misses its limit at ss_rlow_hot_lv and ss_rlow_hot_hv.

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

The sequencer is taken through the stock OpenROAD flow on sky130hd (scripts/flow.sh) with a 31.25 ns clock, a derate of 0.95 early and 1.05 late, and the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The clock tree is built from clkbuf_1 without insertion delay, because the first stock tree drew 13.29 uA in power-down (design failures). The flow's final netlist (6_final.cdl, 58 cell instances of which 13 are taps, 491.7 um2 of cells in a 40 um die) is the sequencer of every transistor bench, so the logic on transistors is the logic that is drawn. The figures below come from the flow that the .ci/run named under results per corner made at its start to build that netlist. The flow bench of the same run, which repeats the flow in its own folder, read the same figures.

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

The logic bench (tb/kisbal_logic.sv) runs the register-transfer description with the real-number model fitted at tt in Icarus. It checks every output 1 ns after every CLK edge against the counts above, watches READY for any rise before its count, drops EN in synchronisation, precharge, settling and after READY, applies EN glitches shorter than a cycle, stops CLK after READY, ramps VDD with EN low and every register unknown, compares the outputs with their fitted rest levels at every model step while PD is high, and measures the gain at 1 GHz from READY on against the fit. It read 0 failed checks in the sign-off run (18.67 dB against 18.70 dB), and with the planted fault seq_settle_short (READY one cycle early) it read 10 in the fault check of the same run. In that run the bench read the fit of an earlier circuit from model/kisbal_fit_tt.txt (under real-number model), so its gain figures are those of the earlier fit. The reset test (tb/kisbal_seq_reset_tb.sv) runs the sequencer in Icarus with every register unknown and EN low, with CLK stopped and with CLK running, and counts unknown outputs: 0.

Drawn core
----------

The core (M1 to the followers) is drawn by layout/kisbal_core.py and measures 119.7 by 91.6 um (10,957 um2, the bounding box of the GDS built by the .ci/run named under results per corner). Bias and trim stay schematic, and the sequencer is placed and routed on its own by its flow. M2 and MC are five rows of 2 um fingers that share their cx columns, so that each cx strap stays within its current at 105 C. VDD and VSS run on met5 straps with via stacks to every source strap, and the ports vdd and vss are placed on those straps, with the VSS port among the M2 runs, where M2's bias replica returns. RF_IN is a met4 strap over the sources of M1. The layout script checks each DC path against a table of branch currents at 105 C and writes no GDS when a path falls short.

In the .ci/run named under results per corner, signoff/kisbal_core.toml ended SIGNOFF PASS: the core matches its schematic in Netgen, Magic and KLayout DRC are clean, and the ac bench runs at every corner on its capacitance extraction. signoff/kisbal.toml simulates that extraction with each set of parallel fingers written as one instance of the finger (m = N, mult = N, 730 fingers as 32 instances in that run), which ``make layout`` writes with scripts/merge_fingers.py. The schematic cells write every multi-finger device in the same way, as its drawn finger with m and mult equal to the count. The core is extracted in two ways. With capacitance only, it is simulated in every row of the specification. With the resistance of its wiring as well, it runs the ac and noise benches at the five corners and at eight crossings (gain, S11, noise figure, imbalance and saturation margin, under results per corner).

.. image:: plots/kisbal_core_layout.png

The picture is made from the GDS of the present core by layout/plot.py (``make layout-plot``).

Results per corner
------------------

Every figure below comes from the ``.ci/run`` on a clean clone on 2026-12-24 that ran ``signoff run`` on each configuration and passed in 27.3 minutes on 8 cores. signoff/kisbal.toml ended SIGNOFF OPEN (its 41 spec items met, one of four planted faults a listed miss), signoff/kisbal_core.toml SIGNOFF PASS, and signoff/kisbal_core_rc.toml SIGNOFF OPEN (7 of 8 items met, the noise figure unmet and recorded as out of reach). The figures are at trim code 0, with the bias and trim cells as schematics and the sequencer from its flow netlist. The rows marked capacitance, and every row of the second per-corner table, simulate the core extracted from its layout with capacitance only (signoff/kisbal.toml) at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The rows marked wire resistance simulate the core extracted with the resistance of its wiring as well (signoff/kisbal_core_rc.toml) at the same five corners and at eight crossings of ss with low resistors and ff with high resistors at 1.62 and 1.98 V and -40 and 105 C, 13 corners in all. Typ is tt in both. IIP3 and the gain agreement come from the real-number model fitted in that run, and the IM3 slope from the transistor two-tone runs of its fit. The saturation margin is the least vds - vdsat over M1, M1C, M2, M3, MC, the followers and their tails at the operating point of the ac bench. The gain, S11 and imbalance rows are the worst point from 0.4 to 2.4 GHz. Power at tt is 21.53 mW. The first table gives the least, typical and greatest figure over the corners of each extraction, with the corner of the side that the limit bounds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ (tt)
     - Max
   * - Gain, 0.4 to 2.4 GHz (dB), capacitance
     - at least 10
     - 15.4 (ff_hot)
     - 17.0
     - 18.0
   * - Gain, 0.4 to 2.4 GHz (dB), wire resistance
     - at least 10
     - 13.0 (ss_rlow_hot_lv)
     - 16.0
     - 18.9
   * - S11 (dB), capacitance
     - at most -7
     - -7.73
     - -7.70
     - -7.56 (ss_hot)
   * - S11 (dB), wire resistance
     - at most -7
     - -8.30
     - -8.17
     - -7.84 (ff_rhigh_hot_lv)
   * - Noise figure at 1 GHz (dB), capacitance
     - at most 5.5
     - 3.23
     - 3.98
     - 4.90 (ff_hot)
   * - Noise figure at 1 GHz (dB), wire resistance
     - at most 5.5
     - 3.12
     - 4.28
     - 5.92 (ss_rlow_hot_lv)
   * - Gain imbalance (dB), capacitance
     - at most 2.5
     - 0.33
     - 0.72
     - 1.04 (ss_hot)
   * - Gain imbalance (dB), wire resistance
     - at most 2.5
     - 0.30
     - 0.55
     - 1.04 (ff_rhigh_hot_lv)
   * - Phase imbalance (deg), capacitance
     - at most 15
     - 6.4
     - 9.9
     - 11.9 (ss_cold)
   * - Phase imbalance (deg), wire resistance
     - at most 15
     - 6.4
     - 9.3
     - 10.9 (ss_cold)
   * - Saturation margin (V), capacitance
     - at least 0.1
     - 0.109 (ss_hot)
     - 0.279
     - 0.279
   * - Saturation margin (V), wire resistance
     - at least 0.1
     - 0.117 (ss_hot)
     - 0.276
     - 0.384

The design aims at 0.3 dB of margin under the noise-figure limit of 5.5 dB with wire resistance (at most 5.2 dB). With wire resistance the aim is met at tt, at the cold corners, at ss_hot (5.18 dB) and at six of the crossings, and it is missed at ff_hot (5.27 dB). At ss_rlow_hot_lv (5.92 dB) and ss_rlow_hot_hv (5.62 dB) the limit itself is missed. The row is on the pending list and is recorded as out of reach after three attempts (signoff/records/rc_noise_figure, design failures), and Noise budget gives the contributors at ss_rlow_hot_lv. With capacitance only, every corner meets the limit, and the stretch row for the noise figure at tt reads 3.98 dB against 4.0 dB and is met.

The mismatch rows (20 samples) gave at most 1.77 dB and 10.9 degrees at tt, and 2.05 dB and 12.8 degrees at the slow corners (both at ss_cold), against limits of 2.5 dB and 15 degrees. They draw one sample per merged instance of the extracted core. The phase imbalance without mismatch reads up to 11.9 degrees at ss_cold, against about 3 degrees before R2 had eleven units, mostly because the lower R2 moves the pole at DN above the one at DP (design failures). The saturation margin at ss_hot (0.109 V with capacitance only, 0.117 V with wire resistance, against 0.1 V), S11 at ss_hot (-7.56 dB against -7 dB) and iip3_margin at ss_hot (0.08 dBm against 0 dBm) are met with little room.

The power-down current includes the clock tree of the flow netlist, which keeps switching while EN is low. The standard cells of that netlist are simulated from the kit's plain cell netlists, which carry no junction areas and none of the cells' parasitic capacitance, so the switching current of the clock branch is understated and a chip draws more in power-down with the clock running than the power-down rows below give. The rows with the reference off wake the macro once and switch the reference source off as EN falls at 1000 ns, 154.8 to 156.1 ns after READY, so power-down starts from a whole wake-up (row standby_ready_to_sleep, at least 100 ns). The fault check of signoff/kisbal.toml caught three of its four planted faults, among them the trim slip rb3_on_ladder_top (RB3 on the top of the trim ladder), which took iip3_margin to -7.93 dBm at ss_cold. The miss is vg1_clamp_on_pd_b, whose faulty circuit the model bench refuses to fit, so iip3 gets no value.

Per corner, at the five corners of both extractions:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain, 0.4 to 2.4 GHz (dB), capacitance
     - 17.0
     - 18.0
     - 15.6
     - 17.7
     - 15.4
   * - Gain, 0.4 to 2.4 GHz (dB), wire resistance
     - 16.0
     - 16.9
     - 14.6
     - 16.8
     - 14.5
   * - S11 (dB), capacitance
     - -7.70
     - -7.61
     - -7.56
     - -7.73
     - -7.68
   * - S11 (dB), wire resistance
     - -8.17
     - -8.14
     - -8.02
     - -8.27
     - -8.09
   * - Noise figure at 1 GHz (dB), capacitance
     - 3.98
     - 3.23
     - 4.84
     - 3.28
     - 4.90
   * - Noise figure at 1 GHz (dB), wire resistance
     - 4.28
     - 3.49
     - 5.18
     - 3.54
     - 5.27
   * - Gain imbalance (dB), capacitance
     - 0.72
     - 0.88
     - 1.04
     - 0.80
     - 0.33
   * - Gain imbalance (dB), wire resistance
     - 0.55
     - 0.73
     - 0.88
     - 0.55
     - 0.30
   * - Phase imbalance (deg), capacitance
     - 9.9
     - 11.9
     - 11.6
     - 6.4
     - 8.5
   * - Phase imbalance (deg), wire resistance
     - 9.3
     - 10.9
     - 9.7
     - 6.4
     - 7.9
   * - Saturation margin (V), capacitance
     - 0.279
     - 0.187
     - 0.109
     - 0.276
     - 0.264
   * - Saturation margin (V), wire resistance
     - 0.276
     - 0.197
     - 0.117
     - 0.273
     - 0.260

At the eight crossings, with wire resistance:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, resistors, VDD, temperature
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Imbalance (dB)
     - Phase (deg)
     - Saturation margin (V)
   * - ss_rlow_cold_lv
     - ss, low, 1.62 V, -40 C
     - 15.1
     - -8.25
     - 4.01
     - 0.69
     - 8.1
     - 0.193
   * - ss_rlow_cold_hv
     - ss, low, 1.98 V, -40 C
     - 16.2
     - -8.30
     - 3.80
     - 0.64
     - 6.8
     - 0.226
   * - ss_rlow_hot_lv
     - ss, low, 1.62 V, 105 C
     - 13.0
     - -8.04
     - 5.92
     - 0.85
     - 7.6
     - 0.179
   * - ss_rlow_hot_hv
     - ss, low, 1.98 V, 105 C
     - 14.2
     - -8.16
     - 5.62
     - 0.80
     - 7.3
     - 0.210
   * - ff_rhigh_cold_lv
     - ff, high, 1.62 V, -40 C
     - 17.8
     - -8.00
     - 3.22
     - 0.51
     - 10.2
     - 0.275
   * - ff_rhigh_cold_hv
     - ff, high, 1.98 V, -40 C
     - 18.9
     - -8.02
     - 3.12
     - 0.56
     - 9.3
     - 0.384
   * - ff_rhigh_hot_lv
     - ff, high, 1.62 V, 105 C
     - 15.2
     - -7.84
     - 4.84
     - 1.04
     - 10.6
     - 0.188
   * - ff_rhigh_hot_hv
     - ff, high, 1.98 V, 105 C
     - 16.4
     - -7.97
     - 4.62
     - 0.81
     - 10.7
     - 0.384

At the five corners, with capacitance only:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain, 0.4 to 2.4 GHz, choke of 1 ohm (dB)
     - 17.0
     - 18.0
     - 15.6
     - 17.7
     - 15.5
   * - S11, choke of 1 ohm (dB)
     - -7.72
     - -7.61
     - -7.63
     - -7.69
     - -7.74
   * - Tone gain after READY (dB)
     - 18.3
     - 19.8
     - 18.4
     - 18.3
     - 16.6
   * - Wake-up (ns)
     - 593
     - 594
     - 594
     - 593
     - 593
   * - READY margin (ns)
     - 270
     - 317
     - 234
     - 315
     - 280
   * - READY margin, choke of 1 ohm (ns)
     - 251
     - 350
     - 177
     - 303
     - 273
   * - Power-down current (uA)
     - 2.45
     - 1.92
     - 1.99
     - 2.81
     - 3.13
   * - Power-down current, reference off (uA)
     - 2.45
     - 1.92
     - 1.99
     - 2.81
     - 3.13
   * - READY to EN falling, reference off (ns)
     - 155.7
     - 154.8
     - 154.8
     - 156.1
     - 156.1
   * - Floating nets in power-down
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Floating nets in power-down, reference off
     - 0
     - 0
     - 0
     - 0
     - 0
   * - IIP3, model (dBm)
     - 5.43
     - 2.12
     - 0.08
     - 6.88
     - 8.02
   * - IIP3, model, choke of 1 ohm (dBm)
     - 5.02
     - 1.76
     - -0.16
     - 7.92
     - 7.47
   * - IM3 slope of the fit, transistors
     - 2.91
     - 3.07
     - 3.05
     - 3.00
     - 3.05
   * - Model against transistors, gain at 1 GHz (dB)
     - 0.014
     - 0.021
     - 0.035
     - 0.009
     - 0.010
   * - Model against ac sweep, gain at 0.4 GHz (dB)
     - 0.044
     - 0.048
     - 0.058
     - 0.041
     - 0.044
   * - Model against ac sweep, gain at 2.4 GHz (dB)
     - 0.048
     - 0.034
     - 0.016
     - 0.063
     - 0.055

Figures
-------

.. image:: plots/ac_corners.png

Differential gain and S11 at the five corners, from the ac bench of the sign-off run under results per corner (core extracted for capacitance). The plot is labelled "ac bench, extracted core, signoff run of .ci/run on 2026-12-24" and is generated by scripts/plot_ac.py. The dashed lines are the limits of the specification and the shaded band is 0.4 to 2.4 GHz.

.. image:: plots/nf_corners.png

Noise figure from 0.4 to 2.4 GHz at the five corners, from the noise_band bench of signoff/records/kisbal_records.toml (``make noise-band``, extracted core, code 0), plotted by scripts/plot_noise.py. This record was run on an earlier circuit, before M2's current and fingers, R2 and the follower tails changed, and was not run again. The specification sets the noise figure at 1 GHz only, where the worst corner then read 4.89 dB. Toward the band edges the hot corners passed 5.5 dB: ss_hot reached 5.79 dB at 0.4 GHz and 6.44 dB at 2.4 GHz, ff_hot 6.06 dB at 0.4 GHz and 6.10 dB at 2.4 GHz. The worst points of tt, ss_cold and ff_cold were 5.03, 4.23 and 4.45 dB.

The curve of IIP3 against trim code is shown under linearity and the wake-up waveform under power-up and wake-up.
