Noise budget
============

The noise figure of kisbal is set by the devices that the common-gate input does not cancel: the common-source device M2, the load resistors R1 and R2, and the source followers with their tails. The input device M1 and its cascode are cancelled at the differential output and add little. The budget below is taken where the noise figure is highest, at ss, 1.62 V and 105 C with low resistors (the crossing ss_rlow_hot_lv of signoff/kisbal_core_rc.toml), on the core extracted with the resistance of its wiring, at trim code 0.

The figures come from ``make noise-budget`` (run on 2026-12-24, core extracted with wire resistance). It runs the noise bench of signoff/kisbal_core_rc.toml at that corner, prints the output noise density of every device and wire at 1 GHz, and groups them by the nets of the extracted devices (scripts/noise_breakdown.py). The source resistor of the bench is noiseless, so the groups are the circuit's own noise and their parts add up to F - 1.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share of the circuit's output noise (%)
     - Part of F - 1
   * - M2, common-source device
     - 30.3
     - 0.882
   * - R1, in-phase load
     - 16.5
     - 0.481
   * - follower tails
     - 14.4
     - 0.418
   * - follower on OUTP
     - 10.6
     - 0.309
   * - follower on OUTN
     - 8.4
     - 0.246
   * - wiring of the core
     - 6.3
     - 0.184
   * - R2, inverting load
     - 5.2
     - 0.151
   * - bias and trim cells
     - 2.0
     - 0.059
   * - board choke
     - 1.8
     - 0.051
   * - M1, common-gate device
     - 1.6
     - 0.048
   * - MC, M3, M1C, drain switches and clamps
     - 2.2
     - 0.065
   * - output loads of the bench
     - 0.5
     - 0.016
   * - total
     - 100
     - 2.908 (5.92 dB)

The limit of 5.5 dB allows F - 1 = 2.548 and the design aim of 5.2 dB allows 2.311, so the crossing is 0.36 (12%) over the limit and 0.60 (21%) over the aim. The same core reads 5.18 dB at ss_hot and 5.27 dB at ff_hot, where the resistors are at their other corner or the transistors are fast.

M2 is not cancelled, and its part scales as its excess noise factor over gm2 Rs k², where k is the coupling of Cc2 against the gate capacitance of M2. Its current is limited by the power row at tt (21.5 mW of 24 mW at tt in the clean CI run of 2026-12-24, with M2 at 6.7 mA) and, through the drop on R2, by the saturation margin of the tails at ss_hot. R1 adds Rs/R1 at the corner's temperature and cannot be raised without raising R2 by the same factor for the balance of the outputs, which the same margin forbids. The followers and their tails together carry a third of the noise. Their part at the output depends on the follower's output impedance at 1 GHz, which rises with the impedance at its gate, so a larger gain ahead of them does not lower their share in proportion. The wiring noise is spread over many short segments of VSS, G2, RF_IN and VDD. The attempts made on each of these are recorded under signoff/records/rc_noise_figure and described in the design failures, and the noise-figure row of the core with wire resistance stays on the pending list at the two crossings of slow transistors with low resistors at 105 C.
