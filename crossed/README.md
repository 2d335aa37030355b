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

The configuration does not include the locked limits, because their five corners would then join these ten. It repeats the two locked rows that its benches feed (settle and phase_margin), the own rows of signoff/fcf.toml that they feed (sink_code_step, sample_edge, sample_settled and reset_after_sample) and the two own rows of the comparator (comparator_delay and comparator_recovery), with the same limits, so that a crossed corner is judged like a locked one. When a limit changes in either file, it must be changed here too. As in signoff/fcf.toml, the channel benches (step and frame) simulate the macro fcf_channel from its layout, loop composes the leaves' own extractions, and the block benches each leaf's, all extracted by Magic with capacitance only.

## Running

    make crossed

The target builds the logic library, draws each leaf and the macro whose layout is missing or stale, and runs 15 benches at each corner: the 12 block benches of `make blocks` and the channel's step, loop and frame. The corners go one after another, each with four runs at a time and one ngspice thread a run, and a whole pass takes about 20 minutes on 8 cores. Each corner prints its figures into build/crossed/CORNER.log and keeps each run's deck and ngspice log in build/crossed/CORNER/. A corner that misses a row or has a run that does not complete is listed in build/crossed/failed.txt, the pass goes on, and the target fails at the end. The block budgets below gate nothing, so you must read them from the logs.

To repeat one run:

    signoff sim crossed/fcf_crossed.toml flip_switch --corner sf_cold --samples 0 --out build/crossed/flip_switch_sf_cold

## Results

Every figure below comes from one pass of `make crossed` on 20 Dec 2026, on the design as committed with the macro drawn: step and frame simulate the extracted macro, loop the extracted leaves, and the block benches each extracted leaf. The fcf_ota benches use fcf_ota's schematic without wire loads, as `make blocks` does. Every run completed and every row was met, so the target passed. One block budget (the flip pair) was missed at two crossings only, and two more (the cascode's time constant and the capacitance on isig) were missed as they are at the locked corners.

For comparison, the locked corners' rows come from the CI run of 20 Dec 2026, and their block figures from `signoff sim signoff/fcf.toml flip_switch cascode ota_loop ota_step sink_dac sink_noise comparator comparator_recovery ota_gain --corner NAME --samples 0` at each of the five, run on the same design.

### Rows

| Row | Bench | Limit | Worst of the ten | Worst of the locked five | Status |
|---|---|---|---|---|---|
| settle | step | at most 40 ns | 20.4 ns (sf_cold) | 18.7 ns (ss_hot) | met |
| phase_margin | loop | at least 55 deg | 74.1 deg (ss_cold_rc_low) | 80.0 deg (ff_cold) | met |
| sink_code_step (own) | sink_step | at most 0.1 uA | 0.0024 uA (ff_hot_rc_high) | 0.0035 uA (ss_hot) | met |
| sample_edge (own) | frame | at least 39.5 ns | 39.58 ns (ss_hot_rc_low) | 39.58 ns (ss_hot) | met |
| sample_settled (own) | frame | at most 1 mV | 0.019 mV (ff_hot_rc_high) | 0.022 mV (ss_hot) | met |
| reset_after_sample (own) | frame | at least 9 ns | 10.10 ns (ff_cold_rc_high) | 10.10 ns (ff_cold) | met |
| comparator_delay (own) | comparator | at most 3 ns | 1.50 ns (ss_cold_rc_low) | 1.50 ns (ss_cold) | met |
| comparator_recovery (own) | comparator_recovery | at most 60 ns | 10 ns (ss_cold_1v89, ff_hot_rc_high, ff_cold_rc_high) | 10 ns (ss_hot) | met |

The frame bench also settles the whole trimmed channel within 20.9 ns at every crossing (sf_cold), against 18.8 ns at the locked ss_hot, and its trim finds codes at every crossing.

### Blocks

| Block | Bench | Figure | Budget | Over the ten | Status |
|---|---|---|---|---|---|
| fcf_ota | ota_gain | Open-loop gain over 0.22 to 1.31 V out | at least 70 dB | 84.0 dB worst (sf_hot) | met |
| fcf_ota | ota_gain | Supply current | about 450 uA | 446 to 459 uA | met |
| fcf_ota | ota_step | Slew, rising and falling | at least 100 V/us | 159.8 V/us (sf_hot), 106.6 V/us (ff_cold_rc_high) | met |
| fcf_ota | ota_step | Settling of the fast 0.8 V steps | under 40 ns, as the settle row | 17.6 ns worst (ff_hot_rc_high) | met |
| fcf_ota | ota_step | Overshoot of the rising step | none | 42.1 mV worst (fs_cold) | see below |
| fcf_ota | ota_loop | Phase margin, integrating and reset | at least 55 deg | 69.7 and 56.3 deg (ss_cold_rc_low) | met |
| fcf_bias | ota_bias | OTA and sink bias currents | 10 uA | 9.98 to 10.29 uA | met |
| fcf_core | flip_switch | Two flip gates in series | under 2.6 kohm | 3.22 kohm (sf_cold), 2.91 kohm (ss_cold_1v89) | **missed** |
| fcf_core | flip_switch | Reset gate | under 4.8 kohm | 2.52 kohm worst (sf_cold) | met |
| fcf_sink | sink_dac | Coarse and fine LSB | 7.5, 0.6 uA | 7.500 to 7.507, 0.586 to 0.593 uA | met |
| fcf_sink | sink_dac | Worst coarse and fine step error | none | 0.028 uA (fs_hot), 0.031 uA (ss_cold_rc_low) | |
| fcf_sink | sink_dac | Output conductance at full code | well under 10 uS | 0.19 uS worst (ff_hot_rc_high) | met |
| fcf_sink | sink_noise | Bias line noise against the DAC's | under 10% | 6.5% worst (ss_cold_rc_low) | met |
| fcf_cascode | cascode | Input time constant at 20 uA | under 2.5 ns | 2.81 to 3.92 ns (worst sf_hot) | **missed** at all ten |
| fcf_cascode, fcf_sink | cascode, sink_dac | Capacitance added to isig | about 0.1 pF together | 92 + 73 = 166 fF (ff_hot_rc_high) | **missed** |
| fcf_comparator | comparator | Decisions with inn at 0.2 V and 1.6 V, and at 1 mV of each sign after a settled input | correct | correct at all ten | met |
| fcf_comparator | comparator | Kickback on the input | none | 0.93 mV worst (ff_cold_rc_high) | |
| fcf_comparator | comparator_recovery | Step from either rail to a right 1 mV decision | under 60 ns, the least time that the trim leaves | 6 to 10 ns | met |
| fcf_ctrl | cosim_smoke | Trimmed codes (coarse 1011, fine 0110) and loaded codes (0101, 1010) | exact | exact at all ten | met |

### Corners

| Corner | settle, step (ns) | settle, frame (ns) | Phase margin (deg) | OTA gain (dB) | ota_loop margin in reset (deg) | Overshoot (mV) | Flip pair (kohm) | Cascode time constant (ns) | Comparator delay (ns) | Recovery (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v89 | 20.0 | 20.5 | 86.6 | 91.2 | 73.2 | 0.1 | 2.91 | 2.86 | 1.10 | 10 |
| ff_hot_1v71 | 13.4 | 14.5 | 80.2 | 84.7 | 58.7 | 9.5 | 0.85 | 3.86 | 1.02 | 7 |
| ss_hot_rc_low | 14.3 | 14.5 | 77.0 | 86.3 | 57.4 | 23.7 | 1.28 | 3.91 | 1.45 | 6 |
| ss_cold_rc_low | 19.8 | 20.2 | 74.1 | 90.2 | 56.3 | 31.1 | 2.49 | 2.86 | 1.50 | 6 |
| ff_hot_rc_high | 18.4 | 18.8 | 95.0 | 85.4 | 75.2 | 0.1 | 0.86 | 3.86 | 0.82 | 10 |
| ff_cold_rc_high | 17.4 | 17.2 | 95.5 | 89.4 | 74.5 | 0.1 | 1.35 | 2.81 | 0.77 | 10 |
| sf_hot | 16.0 | 16.3 | 84.7 | 84.0 | 67.5 | 0.1 | 1.29 | 3.92 | 1.21 | 7 |
| sf_cold | 20.4 | 20.9 | 79.5 | 87.8 | 66.9 | 0.1 | 3.22 | 2.85 | 1.28 | 7 |
| fs_hot | 16.3 | 16.9 | 87.3 | 86.9 | 65.8 | 19.1 | 0.88 | 3.86 | 1.22 | 8 |
| fs_cold | 15.7 | 15.8 | 88.8 | 91.0 | 64.8 | 42.1 | 1.21 | 2.83 | 1.20 | 8 |

### Failures

- Two flip gates in series measure 3.22 kohm at sf_cold and 2.91 kohm at ss_cold_1v89, over the 2.6 kohm budget. The worst of the locked corners is 2.49 kohm (ss_cold). At ss and -20 C the pair rises from 2.49 kohm at 1.71 V to 2.91 kohm at 1.89 V. This fits the pair conducting near 1.15 V mostly through its pfet, whose body sits at vdd. The loop, step and frame benches still meet their rows at both corners, but these are the slowest settles of the ten (20.4 and 20.0 ns in step, 20.9 and 20.5 ns in frame).
- The cascode's input time constant is 2.81 to 3.92 ns, over 2.5 ns at every corner, as at the locked corners (2.81 to 3.91 ns). The cascode bench holds the gate at 0.8 V from its own source and uses an ideal 1 pF sensor, so only process and temperature reach it. The project README gives the reason for this known miss.
- The capacitance added to isig reaches 166 fF at ff_hot_rc_high (92 fF from the cascode, 73 fF from the sink), against about 0.1 pF. The locked ff_hot gives 164 fF (92 and 72 fF), so the crossing adds little to a miss that the locked corners already show.

### Close to a limit

- The ota_loop bench's margin in the reset configuration is 56.3 deg at ss_cold_rc_low and 57.4 deg at ss_hot_rc_low, against 57.8 deg at the locked ff_cold. That bench takes the reset switch as a short across Cf, which gives the lowest margin. The channel's loop bench reads 68.5 deg in reset at ss_cold_rc_low.
- The rising 0.8 V step of ota_step overshoots by 42.1 mV at fs_cold and 31.1 mV at ss_cold_rc_low, against at most 11.3 mV at the locked corners. Settling stays within 14 ns at those two corners.
- The falling slew is 106.6 V/us at ff_cold_rc_high, against at least 100 V/us.
- The sample edge comes 39.58 ns after window 2 closes at ss_hot_rc_low, as at the locked ss_hot, against at least 39.5 ns.

### The comparator's recovery

The pass before the macro found the comparator deciding its 1 mV inputs only at the third strobe at ff_hot_rc_high (40.6 ns), because its bench gave those inputs 8 ns after a 100 mV one. The bench now starts settled, and its delay there is 0.82 ns. The recovery from either rail is timed apart, by comparator_recovery, and takes at most 10 ns at every crossing, against the 60 ns or more that the trim leaves after `out` comes back from its largest excursion.

## Not run

The long channel benches (trim, powerup, trim_temp, inl, residual, noise and offsets) were not run at the crossed corners, so the inl, residual, noise and trim rows are not judged there. The frame bench runs a trim at 65 uA at each crossing, but its residual is not judged. No mismatch sample was run (`--samples 0`), so the comparator's offset (-0.22 to 0.30 mV) is systematic only.
