# alpen-flip

alpen-flip is the readout front end of one pixel of an X-ray camera chip, a hard macro in SKY130 at 1.8 V. It takes the drain current of a DEPFET-type sensor through a common-gate cascode, sinks the sensor's bias current in two trimmed res_high_po DACs, and shapes what is left in a flip capacitor filter at a 4.5 MHz frame rate. The filter is a trapezoidal correlated double sampler with one folded-cascode OTA. It integrates the baseline on Cf = 1 pF for 50 ns, flips Cf during the flattop, and integrates baseline plus signal for another 50 ns, so that the baseline cancels. The output rests at VREF = 1.15 V and falls to 0.35 V for 0.8 pC. A StrongARM comparator and a binary search in SystemVerilog set the sink's codes. The datasheet (doc/datasheet.md) gives the ports, the frame timing and the trim procedure.

```
 sensor          +---------+ isig  +----------------- fcf_core ------------------+
 (I, 1 pF) ----->| cascode |--+--->| steer: swin -> sum | !swin -> vdump          |
                 +---------+  |    |   sum --+-- Cf flip network --+-- out       |   out
                  vcasc       |    |         |  (rst shorts Cf)    |             |---+--> ADC (0.5 pF)
                        +-----v-+  |  vref --> OTA ----------------+             |   |
     c[3:0], f[3:0] --->| sink  |  +---------------------------------------------+   v
                        +-------+        ibias --> bias --> OTA, sink replica     comparator --> dec
                          vsss                                                       ^ vref, strobe
 fcf_ctrl (SystemVerilog): clk, rst_n, trim, dec --> rst, swin, flip, strobe, coarse, fine, done, sample
```

## Results

Every figure below comes from `signoff run signoff/fcf.toml` in the CI run of 19 Dec 2026, at the five corners tt, ss_hot, ss_cold, ff_hot and ff_cold, and at the typical corner with ten fixed mismatch seeds where the row says so. The filter core (fcf_core) is simulated from its layout, extracted by Magic with capacitance only. Every other block is simulated on its schematic, hand-written SPICE with junction areas and estimated wire loads. The model does not exist yet. The figure given is the worst over the row's runs.

| Row | Figure | Limit | Worst at | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 15.8 ns | at most 40 ns | tt | extracted core, other blocks schematic, with the logic | frame |
| function | 18.4 ns | at most 40 ns | ss_hot | extracted core, other blocks schematic, with the logic | frame |
| inl | 0.078% | at most 0.5% | ss_cold | extracted core, other blocks schematic | inl |
| residual | 1.96 mV | at most 6 mV | ff_hot | extracted core, other blocks schematic | residual |
| settle | 17.9 ns | at most 40 ns | ss_hot | extracted core, other blocks schematic | step |
| phase_margin | 81.2 deg | at least 55 deg | ff_hot | extracted core, other blocks schematic | loop |
| noise | 1.05 mV rms | at most 1.5 mV rms | ff_hot, 85 C | extracted core, other blocks schematic, an estimate from .noise | noise |
| power | 1.02 mW | at most 3 mW | tt | extracted core, other blocks schematic | frame |
| trim | 0.52 uA | at most 1.0 uA | ff_cold, 110 uA | extracted core, other blocks schematic, with the logic | trim |
| trim_mismatch | 0.58 uA | at most 1.0 uA | tt, 20 uA, seed 4 | extracted core, other blocks schematic, 30 runs | trim |
| trim_temperature (stretch) | 0.91 uA | at most 3 uA | ss_hot | extracted core, other blocks schematic | trim_temp |
| model, logic_bench, logic_reset, flow rows | not built yet | | | | |
| powerup (own) | 0.36 uA | at most 1.0 uA | tt | extracted core, other blocks schematic, with the logic | powerup |
| sink_code_step (own) | 0.0033 uA | at most 0.1 uA | ss_hot | schematic | sink_step |
| sample_edge (own) | 39.97 ns | at least 39.5 ns | ss_cold | schematic and logic | cosim_smoke |
| reset_after_sample (own) | 10.03 ns | at least 9 ns | ff_hot | schematic and logic | cosim_smoke |

The residual bench also prints the part of the error that follows the residual's sign (`odd_mv`, at most 1.6 mV in magnitude) and the part that keeps its sign (`even_mv`, at most 1.1 mV). The noise figure assumes that the OTA's output noise is sampled at the four window edges, which overstates it. The powerup row runs the datasheet's power-up sequence: supply, references and bias ramped over 1 us, `rst_n` released 8 us later, the trim, and the residual through VDUMP.

`signoff run signoff/fcf_core.toml` in the same CI run checks the drawn core alone. It ends in SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic and KLayout | no errors |
| LVS, netgen | 38 devices and 19 ports match |
| Area | 7,951 um2 (128 x 61.5 um) |
| phase_margin of the core alone, integrating, 0.5 pF | 81.4 deg at ff_hot, at least 55 deg |
| fault `layout_cf_plates` (Cf's plates exchanged in the layout script) | caught by LVS |

![fcf_core layout](doc/fcf_core_layout.png)

The core contains the OTA, Cf, the 14 fF top plate compensation capacitor, the four flip gates, the reset gate and the input steering. The input pair and the folding mirror are common-centroid (ABBA) with dummies, and the four flip gates are mirrored about Cf. The break-before-make phase generators and gate drivers are a leaf of their own, fcf_flip_drive, which stays a schematic with estimated wire loads on the phase lines.

## Block benches

These figures are from `make blocks` at typical, `make ota-gain` (ff_hot and ss_cold), `make comparator-offset` (20 seeds) and `make mismatch` (20 seeds), each run on 19 Dec 2026 on the design as committed. fcf_core is its extraction wherever a bench uses it, and fcf_ota on its own is its schematic without wire loads. They check each block against its share of the budget and gate nothing.

| Block | Figure | Value | Budget |
|---|---|---|---|
| fcf_ota | Open-loop gain over 0.22 to 1.31 V out (tt, ff_hot, ss_cold) | 88.7, 85.7, 90.2 dB | at least 70 dB |
| fcf_ota | Supply current | 455 uA | about 450 uA |
| fcf_ota | Slew, rising and falling | 183, 126 V/us | at least 100 V/us |
| fcf_core | Two flip gates in series (tt, ss_cold) | 1.33, 2.49 kohm | under 2.6 kohm at ss_cold |
| fcf_core | Reset gate (tt, ss_cold) | 1.07, 1.97 kohm | under 4.8 kohm |
| fcf_sink | Coarse and fine LSB | 7.506, 0.597 uA | 7.5, 0.6 uA |
| fcf_sink | Worst coarse and fine step error | 0.033, 0.007 uA | |
| fcf_sink | Output conductance at full code | 0.043 uS | well under 10 uS |
| fcf_sink | Bias line noise against the DAC's, 1 to 10 MHz | 5.5% | under 10% |
| fcf_cascode | Input time constant at 20 uA | **3.4 ns, over budget** | under 2.5 ns |
| fcf_cascode | Capacitance added to isig | 70 fF | about 0.1 pF with the sink's |
| fcf_comparator | Decision delay at 1 mV | 0.63 ns | under 3 ns |
| fcf_comparator | Input-referred offset sigma, 20 seeds | 4.49 mV | at most 6 mV |
| fcf_comparator | Kickback on the input | 0.38 mV | |
| fcf_channel | Rest level at zero charge against VREF, sigma over 20 seeds (range -0.8 to 10.6 mV) | 2.8 mV | |
| fcf_channel | Comparator offset in the channel, sigma over 20 seeds | 4.39 mV | at most 6 mV |
| fcf_ctrl | `bias_fast` falls after `rst_n` rises (cosim_smoke) | 3.4 ns | next clock edge |

The cascode's input time constant misses the plan's 2.5 ns because a single pfet of the kit reaches at most about 17.5 gm/Id at 20 uA, so the sensor's 1 pF alone gives 2.9 ns. The signal step comes in the flattop, seven time constants before window 2 opens, so the frame figures do not show it. The comparator's preamplifier takes its bias from the supply through a res_high_po tail, not from `ibias`. It has no feedback loop, so it has no start-up state. The rest level comes from the `offsets` bench, a frame without charge with the code's current cancelled, and the comparator offset in the channel from the same bench, with the output ramped through VREF at 0.1 mV/ns and the comparator strobed every 10 ns.

## Sign-off

The project needs the machine's `signoff` command, which judges every row above against the locked limits in signoff/fcf.limits.toml. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending, a run ends in SIGNOFF OPEN. signoff/fcf.toml lists the leaf cells and the benches of the channel, and signoff/fcf_core.toml the drawn core with its DRC, LVS, extraction and planted layout fault.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job: the trim and a few full-scale frames of the whole channel at typical, printing its figures and writing doc/frame_tt.png.

    make frame

The second builds the logic and the core's layout from source, runs the project's own tests and then `signoff run` over both configurations. .ci/run calls it.

    make test

`make blocks` runs the block benches at typical, `make ota-gain` runs the OTA's open-loop gain over the output range at ff_hot and ss_cold, `make comparator-offset` runs the comparator over 20 mismatch seeds, and `make mismatch` runs the channel's rest level and comparator offset over 20 mismatch seeds. `make layout` draws fcf_core into build/layout, and `make layout-plot` writes doc/fcf_core_layout.png from it. `signoff sim signoff/fcf.toml BENCH --corner tt --samples 0` runs one bench at one corner.

| Item | Tool | Version seen |
|---|---|---|
| Circuit simulation, d_cosim | ngspice | 45 |
| Logic for d_cosim | Verilator | 5.046 |
| Layout, extraction and LVS | Magic, netgen, KLayout | 8.3.629, 1.5.321, 0.30.8 |
| Sign-off | signoff | 1.6c |
| Scripts and tests | Python 3 with numpy, pytest, matplotlib | 3.11 |

## Run times

One ngspice thread a run. Times are wall-clock seconds of one run (the median), taken from the file times in each run's folder of the CI run on a clean clone on 19 Dec 2026 on 8 cores. That `signoff run signoff/fcf.toml` took 5.7 minutes, `signoff run signoff/fcf_core.toml` under a minute, and the whole of .ci/run 6.0 minutes (42 CPU minutes).

| Bench | Runs | Seconds a run | What it runs |
|---|---|---|---|
| frame | 5 | 50 | fcf_channel with fcf_ctrl in d_cosim: trim at 65 uA, frames of 0 and 0.8 pC, settle and reset held 400 ns |
| trim | 45 | 29 | Trim at 20, 65 and 110 uA at five corners, and 30 mismatch runs |
| powerup | 5 | 75 | Supply ramp, 8 us in reset, trim at 65 uA, residual through VDUMP |
| trim_temp | 5 | 26 | Trim at 27 C, then the residual at -20 and 85 C |
| step | 5 | 14 | Full-scale frame at fixed codes, settle and reset held 400 ns |
| inl | 5 | 36 | Nine frames from 0 to 0.8 pC |
| residual | 5 | 15 | Frames with +3, 0 and -3 uA of residual |
| loop | 5 | 3 | Tian probe at the inn/sum join, integrating and reset configurations |
| noise | 5 | 6 | .noise of the integrating configuration, frame weighting in Python |
| cosim_smoke, sink_step | 5 each | 9, 2 | Frame order on the analog side, sink current after a code change |

## Files

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one hand-written SPICE subcircuit a file |
| netlist/ | fcf_channel |
| layout/ | The Magic script that draws fcf_core |
| rtl/ | fcf_ctrl, its d_cosim wrapper and build |
| benches/ | ngspice decks and their shared bench conditions |
| scripts/ | Command benches (noise, trim_temp), the settling and INL measurements that the benches run after ngspice, and the frame and layout plots |
| tests/ | Tests of the scripts, and the planted faults in tests/faults |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Datasheet, design review, design failures |
