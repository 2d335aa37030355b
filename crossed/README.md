# Crossed corners

The five locked corners move the process, the supply, the temperature and the passives together. Slow transistors come with the low supply and high resistors and capacitors, fast ones with the high supply and low passives. The specification's ranges (supply 1.71 to 1.89 V, temperature -20 to 85 C) also allow crossings, in which one of these moves against the others. fcf_crossed.toml defines ten such corners and the channel's short benches. It is run by `make crossed` alone, and CI never reads it.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v89 | ss | 1.89 V | -20 C | high |
| ff_hot_1v71 | ff | 1.71 V | 85 C | low |
| ss_hot_rc_low | ss | 1.71 V | 85 C | low |
| ss_cold_rc_low | ss | 1.71 V | -20 C | low |
| ff_hot_rc_high | ff | 1.89 V | 85 C | high |
| ff_cold_rc_high | ff | 1.89 V | -20 C | high |
| sf_hot | sf | 1.71 V | 85 C | typical |
| sf_cold | sf | 1.71 V | -20 C | typical |
| fs_hot | fs | 1.71 V | 85 C | typical |
| fs_cold | fs | 1.71 V | -20 C | typical |

VREF is 1.15 V at every corner. The kit's mixed corners sf and fs are run at the low supply, where headroom is least.

The configuration does not include the locked limits, because their five corners would then join these ten. It repeats the two locked rows that its benches feed (settle and phase_margin) and the three own rows of signoff/fcf.toml that they feed (sink_code_step, sample_edge and reset_after_sample), with the same limits, so that a crossed corner is judged like a locked one. When a limit changes in either file, it must be changed here too. As in signoff/fcf.toml, every drawn leaf is simulated from its layout, extracted by Magic with capacitance only.

## Running

    make crossed

The target builds the logic library, draws each leaf whose layout is missing from build/layout, and runs 13 benches at each corner: the 11 block benches of `make blocks` and the channel's step and loop. The runs go one at a time with one ngspice thread, and a whole pass takes about 10 minutes. Each run prints its figures into build/crossed/BENCH_CORNER.log and keeps its deck and ngspice log in build/crossed/BENCH_CORNER/. A run that misses a row or does not complete is listed in build/crossed/failed.txt, the pass goes on, and the target fails at the end. The block budgets below gate nothing, so you must read them from the logs.

To repeat one run:

    signoff sim crossed/fcf_crossed.toml flip_switch --corner sf_cold --samples 0 --out build/crossed/flip_switch_sf_cold

## Results

Every figure below comes from one pass of `make crossed` on 19 Dec 2026, on the cells and benches as committed at a2ff2c8, when only the core was drawn. The core is its extraction, and every other block is its schematic. The pass has not been repeated with every leaf drawn. The fcf_ota benches use fcf_ota's schematic without wire loads, as `make blocks` does. Every run completed and every row was met, so the target passed. One block budget (the flip pair) was missed at two crossings only, and two more (the cascode's time constant and the capacitance on isig) were missed as they are at the locked corners.

For comparison, the locked corners were run with `signoff sim signoff/fcf.toml BENCH --corner NAME --samples 0` for step, loop, ota_loop, ota_step, flip_switch and cascode at all five, and sink_dac at ff_hot and ss_hot.

### Rows

| Row | Bench | Limit | Worst of the ten | Worst of the locked five | Status |
|---|---|---|---|---|---|
| settle | step | at most 40 ns | 21.1 ns (sf_cold) | 17.9 ns (ss_hot) | met |
| phase_margin | loop | at least 55 deg | 75.9 deg (ss_cold_rc_low) | 81.2 deg (ff_hot) | met |
| sink_code_step (own) | sink_step | at most 0.1 uA | 0.0020 uA (ff_hot_rc_high) | 0.0033 uA (ss_hot), from CI | met |
| sample_edge (own) | cosim_smoke | at least 39.5 ns | 39.97 ns (fs_hot) | 39.97 ns (ss_cold), from CI | met |
| reset_after_sample (own) | cosim_smoke | at least 9 ns | 10.03 ns (fs_hot) | 10.03 ns (ff_hot), from CI | met |

### Blocks

| Block | Bench | Figure | Budget | Over the ten | Status |
|---|---|---|---|---|---|
| fcf_ota | ota_gain | Open-loop gain over 0.22 to 1.31 V out | at least 70 dB | 84.0 dB worst (sf_hot) | met |
| fcf_ota | ota_gain | Supply current | about 450 uA | 445 to 459 uA | met |
| fcf_ota | ota_step | Slew, rising and falling | at least 100 V/us | 159.5 V/us (sf_hot), 106.7 V/us (ff_cold_rc_high) | met |
| fcf_ota | ota_step | Settling of the fast 0.8 V steps | under 40 ns, as the settle row | 17.4 ns worst (ff_hot_rc_high) | met |
| fcf_ota | ota_step | Overshoot of the rising step | none | 46.5 mV worst (fs_cold) | see below |
| fcf_ota | ota_loop | Phase margin, integrating and reset | at least 55 deg | 69.4 and 56.0 deg (ss_cold_rc_low) | met |
| fcf_bias | ota_bias | OTA and sink bias currents | 10 uA | 9.98 to 10.12 uA | met |
| fcf_core | flip_switch | Two flip gates in series | under 2.6 kohm | 3.22 kohm (sf_cold), 2.91 kohm (ss_cold_1v89) | **missed** |
| fcf_core | flip_switch | Reset gate | under 4.8 kohm | 2.52 kohm worst (sf_cold) | met |
| fcf_sink | sink_dac | Coarse and fine LSB | 7.5, 0.6 uA | 7.500 to 7.513, 0.593 to 0.599 uA | met |
| fcf_sink | sink_dac | Worst coarse and fine step error | none | 0.072 uA (ss_hot_rc_low), 0.038 uA (ss_cold_rc_low) | |
| fcf_sink | sink_dac | Output conductance at full code | well under 10 uS | 0.19 uS worst (ff_hot_rc_high) | met |
| fcf_sink | sink_noise | Bias line noise against the DAC's | under 10% | 6.5% worst (ss_cold_rc_low) | met |
| fcf_cascode | cascode | Input time constant at 20 uA | under 2.5 ns | 2.82 to 4.00 ns (worst ss_hot_rc_low) | **missed** at all ten |
| fcf_cascode, fcf_sink | cascode, sink_dac | Capacitance added to isig | about 0.1 pF together | 105 + 69 = 174 fF (ff_hot_rc_high) | **missed** |
| fcf_comparator | comparator | Decisions with inn at 0.2 V and 1.6 V, and at 1 mV of each sign | correct | correct at all ten | met |
| fcf_comparator | comparator | Decision delay at 1 mV | under 3 ns | 0.90 ns worst (ss_hot_rc_low) | met |
| fcf_comparator | comparator | Kickback on the input | none | 0.46 mV worst (ff_cold_rc_high) | |
| fcf_ctrl | cosim_smoke | Trimmed codes (coarse 1011, fine 0110) and loaded codes (0101, 1010) | exact | exact at all ten | met |

### Corners

| Corner | settle (ns) | Phase margin (deg) | OTA gain (dB) | ota_loop margin in reset (deg) | Overshoot (mV) | Flip pair (kohm) | Cascode time constant (ns) | Status |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v89 | 19.8 | 88.7 | 91.2 | 72.9 | 0.1 | 2.91 | 2.95 | flip pair and cascode missed |
| ff_hot_1v71 | 14.0 | 81.1 | 84.9 | 58.3 | 10.7 | 0.85 | 3.88 | cascode missed |
| ss_hot_rc_low | 14.7 | 78.1 | 86.2 | 57.0 | 25.3 | 1.28 | 4.00 | cascode missed |
| ss_cold_rc_low | 18.6 | 75.9 | 90.2 | 56.0 | 33.2 | 2.49 | 2.95 | cascode missed |
| ff_hot_rc_high | 17.8 | 96.0 | 85.7 | 74.9 | 0.1 | 0.86 | 3.88 | cascode and isig capacitance missed |
| ff_cold_rc_high | 16.3 | 96.9 | 89.7 | 74.2 | 0.1 | 1.35 | 2.82 | cascode missed |
| sf_hot | 15.6 | 85.9 | 84.0 | 67.2 | 0.1 | 1.29 | 3.99 | cascode missed |
| sf_cold | 21.1 | 81.5 | 87.7 | 66.6 | 0.1 | 3.22 | 2.92 | flip pair and cascode missed |
| fs_hot | 16.1 | 88.2 | 87.0 | 65.4 | 22.1 | 0.88 | 3.94 | cascode missed |
| fs_cold | 15.1 | 90.1 | 91.2 | 64.4 | 46.5 | 1.21 | 2.89 | cascode missed |

### Failures

- Two flip gates in series measure 3.22 kohm at sf_cold and 2.91 kohm at ss_cold_1v89, over the 2.6 kohm budget. The worst of the locked corners is 2.49 kohm (ss_cold). At ss and -20 C the pair rises from 2.49 kohm at 1.71 V to 2.91 kohm at 1.89 V. This fits the pair conducting near 1.15 V mostly through its pfet, whose body sits at vdd. The loop and step benches still meet their rows at both corners (81.5 and 88.7 deg, 21.1 and 19.8 ns), but these are the two slowest settles of the ten.
- The cascode's input time constant is 2.82 to 4.00 ns, over 2.5 ns at every corner, as at the locked corners (2.82 to 4.00 ns). The cascode bench holds the gate at 0.8 V from its own source and uses an ideal 1 pF sensor, so only process and temperature reach it. The project README gives the reason for this known miss.
- The capacitance added to isig reaches 174 fF at ff_hot_rc_high (105 fF from the cascode, 69 fF from the sink), against about 0.1 pF. The locked ff_hot gives 172 fF (105 and 67 fF), so the crossing adds little to a miss that the locked corners already show.

### Close to a limit

- The ota_loop bench's margin in the reset configuration is 56.0 deg at ss_cold_rc_low and 57.0 deg at ss_hot_rc_low, against 57.5 deg at the locked ff_cold. That bench takes the reset switch as a short across Cf, which gives the lowest margin. The channel's loop bench reads 71.1 deg in reset at ss_cold_rc_low.
- The rising 0.8 V step of ota_step overshoots by 46.5 mV at fs_cold and 33.2 mV at ss_cold_rc_low, against at most 12.8 mV at the locked corners. Settling stays within 14 ns at those two corners.
- The falling slew is 106.7 V/us at ff_cold_rc_high, against at least 100 V/us.

## Not run

The long channel benches (frame, trim, powerup, trim_temp, inl, residual, noise and offsets) were not run at the crossed corners, so the function, inl, residual, noise, power and trim rows are not judged there. No mismatch sample was run (`--samples 0`), so the comparator's offset above (0.27 to 0.28 mV) is systematic only.
