# kisbal

kisbal is a wideband balun-LNA hard macro for SKY130 at 1.8 V, made for the duty-cycled radio of a wearable patient monitor. It turns a single-ended 50 ohm antenna input into a differential signal for the mixer from 0.4 to 2.4 GHz. A common-gate input device matches the source and gives the in-phase output. An AC-coupled common-source device gives the inverted output and cancels the noise and distortion of the input device. An auxiliary device in weak inversion, biased by a three-bit resistor-ladder trim, nulls the third-order transconductance of the common-source device (derivative superposition). Source followers drive the mixer, and a small sequencer releases the power-down clamps, precharges the bias nodes and raises READY after a fixed count of clock cycles.

## Block diagram

```
 RF_IN --+------------------- M1 (common gate, VG1) ------------ DP --R1-- VDD   DP -> follower -> OUTP
         |
       choke      Cc2 -> G2: M2 (common source) -+- MC (VCAS) -- DN --R2-- VDD   DN -> follower -> OUTN
       (board)    Cc3 -> G3: M3 (auxiliary)    --+
 IREF ------> kisbal_bias : mirrors, VG1 replica referred to RF_IN, VG2 via RB2, VCAS, VBF, PTAT ladder current
 TRIM[2:0] -> kisbal_trim : ladder under an M2 replica, switch tree, VG3 via RB3
 CLK, EN ---> kisbal_seq  : synchroniser, clock gate, counter -> PD, PD_B, PRE, READY
```

## Results

Worst case over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), from the `signoff run signoff/kisbal.toml` that `.ci/run` made on a clean clone of the first complete circuit on 2026-12-22 (SIGNOFF OPEN). Every figure comes from the schematic with estimated wire loads; the core is not drawn yet, so no figure comes from an extracted layout. The model, logic and flow rows are not built yet and are listed in `signoff/pending`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Differential gain, 0.4 to 2.4 GHz | at least 10 dB | 15.0 dB | ff_hot |
| S11, 0.4 to 2.4 GHz | at most -7 dB | -7.63 dB | ff_cold |
| Noise figure at 1 GHz | at most 5.5 dB | 5.44 dB | ff_hot |
| Noise figure at 1 GHz, typical (stretch) | at most 4 dB | 4.40 dB (missed) | tt |
| Gain imbalance | at most 2.5 dB | 2.16 dB | ss_hot |
| Phase imbalance | at most 15 deg | 9.6 deg | ss_hot |
| Gain imbalance, 20 mismatch samples | at most 2.5 dB | 1.98 dB | tt |
| Phase imbalance, 20 mismatch samples | at most 15 deg | 10.8 deg | tt |
| Whole circuit, 1 GHz tone after READY, typical | at least 10 dB | 17.0 dB | tt |
| Whole circuit, 1 GHz tone after READY | at least 10 dB | 15.3 dB | ff_hot |
| Wake-up, EN to READY | at most 1000 ns | 468 ns | ss_cold |
| READY after M1 and M2 currents within 2% | at least 0 ns | 48 ns | ss_hot |
| Power, typical | at most 24 mW | 20.3 mW | tt |
| Power-down current, clock running | at most 10 uA | 1.86 uA | ff_hot |
| Power-down nets away from the rails | 0 | 0 | every corner |
| IIP3 at the datasheet trim code (model) | at least -10 dBm | not built | |

The project adds its own rows: the same gain, S11 and power with a choke of 1 ohm at DC, two known-answer checks of the noise-figure and S11 methods, and the gm3 bench (stretch rows). The full table, with every row, is `build/signoff/kisbal/spec/table.md` after a run. Figures of each corner and the trim codes are in [the datasheet](doc/datasheet.rst).

## Use

The main benches at the typical corner (this builds the sequencer netlist first):

```
make typical
```

The measurement tests and the whole sign-off on every configuration:

```
make test
```

## Tools

The project needs ngspice 45, Yosys with read_slang, Python 3 with NumPy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. Until every part is built, the run ends SIGNOFF OPEN, and `signoff/pending` lists what is not met or not built, with the reason. `.ci/run` installs what it can, builds everything from source and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one cell a file (kisbal_core, kisbal_bias, kisbal_trim) and the top level kisbal.spice |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and board.spice (choke, source, loads, reference, pin drivers) |
| scripts/ | synthesis, the SPICE netlister of the sequencer and the measurement scripts |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
