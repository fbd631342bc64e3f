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
     - 50 ohm input; needs a DC path to VSS through a board choke (40 nH, Q of 8 at 1 GHz, as simulated)
   * - OUTP, OUTN
     - analog out
     - in phase and in antiphase with RF_IN; each is specified into 2 kohm in parallel with 200 fF
   * - IREF
     - analog in
     - 100 uA sunk into the pin from a source with compliance up to VDD; open in power-down, where the pin rises to the source's rail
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
     - high once the currents of the input and common-source devices have settled
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 105 C

Power-up and wake-up
--------------------

EN must be held low while VDD ramps, because EN low is the only reset of the sequencer. With EN low every bias node is held at a rail and the macro draws leakage only. After EN rises, the enable passes a two-stage synchroniser, the clamps release and the bias nodes are precharged for 4 cycles, and READY rises 8 cycles later.

.. list-table::
   :header-rows: 1

   * - Step
     - Time after EN rises
   * - power-down released (PD falls)
     - 2 to 3 CLK cycles
   * - precharge (PRE high)
     - 4 CLK cycles
   * - READY rises
     - 14 to 15 CLK cycles (468 ns at 32 MHz in the function bench at every corner)
   * - back to power-down after EN falls
     - immediate, asynchronous

Trim code
---------

The code selects one of eight taps of a resistor ladder that hangs from a replica of the common-source gate voltage and carries a current proportional to absolute temperature. One step is about 16 mV at 27 C. The code of each corner is the tap nearest the null of the summed third-order transconductance, from the gm3 bench on the schematic. At ff_hot the summed gm3 of the pair stays positive at every code (the common-source device alone is already slightly positive there), so no null exists and the lowest code is given.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Null (V)
   * - tt
     - 4
     - 0.639
   * - ss_cold
     - 5
     - 0.745
   * - ss_hot
     - 5
     - 0.633
   * - ff_cold
     - 3
     - 0.635
   * - ff_hot
     - 0
     - none

The transistor benches run with code 4 at every corner.

Figures
-------

The measured figures of every corner are in the README's table of results, which gives the run that made them. They come from the schematic with estimated wire loads. The core has not been drawn yet, so no area is given and no figure comes from an extracted layout.
