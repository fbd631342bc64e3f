# kisbal

kisbal is a wideband balun-LNA hard macro for SKY130 at 1.8 V, made for the duty-cycled radio of a wearable patient monitor. It turns a single-ended 50 ohm antenna input into a differential signal for the mixer from 0.4 to 2.4 GHz. A common-gate input device under a cascode matches the source and gives the in-phase output. An AC-coupled common-source device gives the inverted output and cancels the noise and distortion of the input device. An auxiliary device in weak inversion, biased by a three-bit resistor-ladder trim, adds a positive third-order transconductance against the negative one of the common-source device (derivative superposition); in the present circuit it does not raise IIP3, which reads 0.2 to 1.0 dB more with it switched off (open item below). Source followers drive the mixer, and a small sequencer releases the power-down clamps, precharges the bias nodes and raises READY after a fixed count of clock cycles.

## Block diagram

```
 RF_IN --+------ M1 (common gate, VG1) -- M1C (VCAS) ---------- DP --R1-- VDD   DP -> follower -> OUTP
         |
       choke      Cc2 -> G2: M2 (common source) -+- MC (VCAS) -- DN --R2-- VDD   DN -> follower -> OUTN
       (board)    Cc3 -> G3: M3 (auxiliary)    --+
 IREF ------> kisbal_bias : mirrors, VG1 replica referred to RF_IN, VG2 via RB2, VCAS, VBF, PTAT ladder current
 TRIM[2:0] -> kisbal_trim : ladder under an M2 replica, switch tree, VG3 via RB3
 CLK, EN ---> kisbal_seq  : synchroniser, clock gate, counter -> PD, PD_B, PRE, READY
```

## Results

Worst case at trim code 0, from the `.ci/run` on a clean clone on 2026-12-24 that ran `signoff run` on each of the three configurations. The core (M1 to the followers) is simulated from its extracted layout, the bias and trim cells from their schematics, and the sequencer from the netlist of its OpenROAD flow. signoff/kisbal.toml simulates the core extracted with capacitance only, with each set of parallel fingers written as one instance of the finger (m = N, mult = N), at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot. signoff/kisbal_core_rc.toml extracts the core with the resistance of its wiring as well and runs the ac and noise benches at those five corners and at the eight crossings of process with the other resistor corner (slow transistors with low resistors and fast with high, at 1.62 and 1.98 V and at -40 and 105 C); its figures are marked "wire resistance" below. IIP3 is judged on the real-number model, fitted at each corner from the transistors. The drawn core passes signoff/kisbal_core.toml (DRC clean in Magic and KLayout, LVS match, the ac bench at every corner) and measures 10,957 um2.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Differential gain, 0.4 to 2.4 GHz | at least 10 dB | 15.44 dB | ff_hot |
| Differential gain, wire resistance | at least 10 dB | 13.05 dB | ss, 1.62 V, 105 C, low resistors |
| S11, 0.4 to 2.4 GHz | at most -7 dB | -7.56 dB | ss_hot |
| S11, wire resistance | at most -7 dB | -7.84 dB | ff, 1.62 V, 105 C, high resistors |
| Noise figure at 1 GHz | at most 5.5 dB | 4.90 dB | ff_hot |
| Noise figure at 1 GHz, wire resistance, five corners | at most 5.5 dB | 5.27 dB | ff_hot |
| Noise figure at 1 GHz, wire resistance, crossings | at most 5.5 dB | 5.92 dB (missed, out of reach, pending) | ss, 1.62 V, 105 C, low resistors |
| Noise figure at 1 GHz, typical (stretch) | at most 4 dB | 3.98 dB | tt |
| Gain imbalance | at most 2.5 dB | 1.04 dB | ss_hot |
| Gain imbalance, wire resistance | at most 2.5 dB | 1.04 dB | ff, 1.62 V, 105 C, high resistors |
| Phase imbalance | at most 15 deg | 11.9 deg | ss_cold |
| Phase imbalance, wire resistance | at most 15 deg | 10.9 deg | ss_cold |
| Gain imbalance, 20 mismatch samples at tt | at most 2.5 dB | 1.77 dB | tt |
| Phase imbalance, 20 mismatch samples at tt | at most 15 deg | 10.9 deg | tt |
| Gain imbalance, 20 mismatch samples at ss_cold and ss_hot | at most 2.5 dB | 2.05 dB | ss_cold |
| Phase imbalance, 20 mismatch samples at ss_cold and ss_hot | at most 15 deg | 12.8 deg | ss_cold |
| Saturation margin of the core's signal path (vds - vdsat) | at least 0.1 V | 0.109 V | ss_hot |
| Saturation margin, wire resistance | at least 0.1 V | 0.117 V | ss_hot |
| Whole circuit, 1 GHz tone after READY | at least 10 dB | 16.6 dB | ff_hot |
| Wake-up, EN to READY | at most 1000 ns | 594 ns | ss_cold, ss_hot |
| READY after M1 and M2 currents within 2% (every rise of READY from power-up) | at least 0 ns | 177 ns (choke of 1 ohm) | ss_hot |
| Power, typical | at most 24 mW | 21.5 mW | tt |
| Power-down current, clock running (plain cell netlists, below) | at most 10 uA | 3.13 uA | ff_hot |
| Power-down nets away from the rails, also with the reference switched off | 0 | 0 | every corner |
| READY to EN falling in the run that switches the reference off | at least 100 ns | 154.8 ns | ss_cold |
| IIP3 at the datasheet trim code (model) | at least -10 dBm | 0.08 dBm | ss_hot |
| IIP3 at the datasheet trim code, own margin (model) | at least 0 dBm | 0.08 dBm | ss_hot |
| IIP3 with a choke of 1 ohm at DC (model) | at least -10 dBm | -0.16 dBm | ss_hot |
| IIP3, typical (model, stretch) | at least -5 dBm | 5.43 dBm | tt |
| Model against transistors, gain at 1 GHz | at most 1 dB | 0.035 dB | ss_hot |
| Model against the ac bench, gain at 0.4 and 2.4 GHz | at most 1 dB | 0.063 dB | ff_cold |
| IM3 slope of the fit's transistor levels (-35 and -30 dBm) | 2.7 to 3.3 | 2.91 to 3.07 | |
| Sequencer, failed checks of the logic bench | 0 | 0 | |
| Sequencer, unknown outputs after reset | 0 | 0 | |
| Sequencer flow, routing and DRC violations | 0 | 0 | |
| Sequencer flow, setup and hold slack, slow corner | at least 0 ns | 27.58 and 0.708 ns | |
| Sequencer flow, setup and hold slack, fast corner | at least 0 ns | 30.33 and 0.209 ns | |

The power-down current comes from runs that simulate the sequencer's standard cells from the kit's plain netlists, which carry no junction areas and none of the cells' parasitic capacitance. A chip therefore draws more in power-down with the clock running, since the clock branch keeps switching while EN is low.

The project adds its own rows: gain, S11 and READY margin with a choke of 1 ohm at DC (every corner) and power with it at tt, the mismatch rows at the slow corners, the saturation margin, the model rows (IIP3 margin, IIP3 with the 1 ohm choke, gain at the band edges, IM3 slope), the power-down rows with the reference switched off and the time from READY to EN falling in that run, the rows of the core with wire resistance, and two known-answer checks of the noise-figure and S11 methods. The full tables are `build/signoff/*/spec/table.md` after a run. The three configurations ended so in that run: signoff/kisbal.toml SIGNOFF OPEN, with its 41 spec items met and one fault (below) a listed miss on the pending list; signoff/kisbal_core.toml SIGNOFF PASS; signoff/kisbal_core_rc.toml SIGNOFF OPEN, with the noise figure at two crossings unmet, recorded as out of reach and on the pending list. The whole `.ci/run` took 27.3 minutes on 8 cores (1639 s): 1.4 minutes to build, then the measurement tests (4.2 minutes on one core) beside the sign-off runs. Of the sign-off, signoff/kisbal.toml took 12.0 minutes (spec 532 s, faults 186 s), signoff/kisbal_core.toml 0.3 minutes and signoff/kisbal_core_rc.toml 13.7 minutes (spec 821 s). The run minutes of each bench, summed over its runs, each run on one ngspice thread with the others beside it, add up to about 145 minutes; the same benches on the same circuit took about 115 run minutes in the clean run before, so the machine ran slower this time. On a machine of 2 cores CI would take about 75 minutes, an estimate from these figures that was not run:

| Configuration | Bench | Runs | Run minutes |
|---|---|---|---|
| kisbal | standby | 10 | 25.6 |
| kisbal | function | 10 | 21.6 |
| kisbal | model | 10 | 12.0 |
| kisbal | ac | 70 | 1.9 |
| kisbal | flow | 1 | 1.4 |
| kisbal | logic | 1 | 0.7 |
| kisbal | noise, noise_check, reset, s11_check | 9 | 0.1 |
| kisbal_core | ac | 5 | 0.4 |
| kisbal_core_rc | noise | 13 | 68.4 |
| kisbal_core_rc | ac | 13 | 13.0 |

The ac bench solves its matrix with KLU, which reads the same figures as the default solver on the core with wire resistance (ac data within 1.4e-8) and runs that bench about seven times faster. The noise bench can't use KLU, since ngspice then returns no noise, and its operating point at the cold corners with wire resistance takes several minutes of gmin stepping, so it carries most of the run minutes of signoff/kisbal_core_rc.toml.

Five faults are planted under tests/faults. A missing R1 unit (schematic and layout script) fails the gain imbalance, a resistor unit of R2 drawn on DP fails LVS in signoff/kisbal_core.toml, READY one cycle early in the sequencer fails the logic bench, and RB3 taken from the top of the trim ladder, which holds M3 strongly on at every code, fails the IIP3 margin (-7.93 dBm at ss_cold). The fifth, the VG1 clamp wired to PD_B, turns M1 off, and the model bench then refuses its fit, because the bias never settles. The fault check counts a run without a value as no failure, so this fault is a listed miss in `signoff/pending`.

The other open items on `signoff/pending` are the noise figure with wire resistance at the two crossings of slow transistors with low resistors at 105 C (5.92 dB at 1.62 V and 5.62 dB at 1.98 V against 5.5 dB), which three recorded attempts under signoff/records/rc_noise_figure did not bring within the limit (the noise budget in doc/noise_budget.rst and the design failures give the contributors and the attempts); the gm3 null, which the gm3 record finds at no corner over the swept bias of M3; and the aim that the auxiliary device M3 raise IIP3 by at least 1 dB over M3 switched off, at a code inside 1 to 6, at every corner. `make m3-off` reads 0.21 to 0.96 dB less IIP3 at the datasheet code than with M3 switched off, and three recorded attempts under signoff/records/m3_against_m3_off did not reach the aim within the other rows; the datasheet says what M3 does and does not do. The list also names the parts of the plan not built yet: the second gain step (pin GAIN), the bias and trim cells drawn with configurations of their own, and the assembled macro with its LEF view.

Figures of each corner, the trim code, the output levels, the model and its fit, the sequencer's flow, the crossings, the noise contributors and IIP3 against trim code are in [the datasheet](doc/datasheet.rst).

## Use

The main benches at the typical corner (this builds the sequencer netlist and the core layout first):

```
make typical
```

The measurement tests and the whole sign-off on every configuration:

```
make test
```

Longer runs outside CI write their records under `build/records`, `build/twotone` and `build/model_codes`: `make crossings` (the shortest benches at the crossings of the ranges), `make twotone` (transistor IIP3 against trim code), `make m3-off` (transistor IIP3 at each corner's datasheet code beside the same run with M3 switched off), `make model-codes` (model IIP3 against trim code at every corner, beside the records of `make twotone`, `make m3-off` and `make gm3`), `make model-fit` (the fit at tt that the logic bench reads), `make gm3` (summed gm3 of the common-source pair), `make noise-gate` (noise figure with an estimate of gate resistance), `make noise-breakdown` (noise contributors at ff_hot, schematic), `make noise-budget` (noise budget of the core with wire resistance at the worst crossing), `make noise-band` (noise figure over the band) and `make wake-up` (the wake-up waveform). The plots need matplotlib. The datasheet gives their results and the runs that made them.

## Tools

The project needs ngspice 45, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd), Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with NumPy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on `signoff/pending`, which lists what is not met, with the reason. `.ci/run` installs what it can, checks for the rest, builds everything from source and runs `make test`. The Makefile takes `$FLOW_HOME` and `$PDK_ROOT` from the shell, or else /opt/orfs/flow and /opt/pdk.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one cell a file (kisbal_core, kisbal_bias, kisbal_trim) and the top level kisbal.spice |
| layout/ | the script that draws kisbal_core with klayout.db, its unit-device checks and the picture |
| rtl/ | the sequencer and the real-number model in SystemVerilog |
| tb/ | the logic bench, the reset test, the model's two-tone testbench and their runners |
| model/ | the fit of the model at tt that the logic bench reads (generated by `make model-fit`) |
| benches/ | ngspice decks and board.spice (choke, source, loads, reference, pin drivers) |
| scripts/ | the flow of the sequencer, the model bench, the Icarus runner of the testbenches and the measurement and plot scripts |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the configurations (kisbal of kind models, kisbal_core and kisbal_core_rc of kind analog), the locked limits, the pending list, and records/ with the configuration of the runs outside CI and the records of the attempts on the noise figure at the crossings and on the auxiliary device |
| doc/ | datasheet, noise budget, design review, design failures |
