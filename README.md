# alpen-flip

alpen-flip is the readout front end of one pixel of an X-ray camera chip, a hard macro in SKY130 at 1.8 V. It takes the drain current of a DEPFET-type sensor through a common-gate cascode, sinks the sensor's bias current in two trimmed res_high_po DACs, and shapes what is left in a flip capacitor filter at a 4.5 MHz frame rate. The filter is a trapezoidal correlated double sampler with one folded-cascode OTA. It integrates the baseline on Cf = 1 pF for 50 ns, flips Cf during the flattop, and integrates baseline plus signal for another 50 ns, so that the baseline cancels. The output rests at VREF = 1.15 V and falls to 0.35 V for 0.8 pC. A StrongARM comparator and a binary search in SystemVerilog set the sink's codes. The channel is one hard macro of 199.3 x 199.4 um with its LEF abstract: six analog leaves, each drawn in Magic from the kit's device generators, placed and wired by one Magic script. Every channel bench simulates the macro's extraction. The datasheet (doc/datasheet.md) gives the ports, the pin map, the frame timing and the trim procedure.

```
 sensor          +---------+ isig  +----------------- fcf_core ------------------+
 (I, 1 pF) ----->| cascode |--+--->| steer: swin -> sum | !swin -> vdump          |
                 +---------+  |    |   sum --+-- Cf flip network --+-- out       |   out
                  vcasc       |    |         |  (rst shorts Cf)    |             |---+--> ADC (0.5 pF)
                        +-----v-+  |  vref --> OTA ----------------+             |   |
     c[3:0], f[3:0] --->| sink  |  +---------------------------------------------+   v
                        +-------+        ibias --> bias --> OTA, sink replica     comparator --> dec
                          vsss                                                       ^ vref, strobe
 fcf_ctrl (SystemVerilog): clk, rst_n, trim, dec, load, coarse_in, fine_in
                           --> rst, swin, flip, strobe, coarse, fine, done, sample, bias_fast
```

The macro's floorplan and the sides of its pins:

```
                          top: no pins
           +--------------+------------------------+--------+
           |              |        fcf_core        | flip   |  right: rst, swin, flip,
           | comparator   |  (Cf under a metal5    | drive  |         strobe, dec
  left:    |              |   vss shield)          |        |
  out ---<-+--------------+------------------+-----+--------+
  vdd, vss,|              |                  | cascode, in  |
  vsss     |              |                  | bump pad     |  right: bias_fast,
  straps   |  fcf_bias    |          fcf_sink (mirrored)    |         c3..c0, f3..f0
  (edge to |              |                                 |
  edge)    +--------------+---------------------------------+
                 bottom: ibias, vref, vdump, vcasc
```

## Results

Every figure below comes from `signoff run signoff/fcf.toml` in the CI run of 20 Dec 2026 on a clean clone, at the five corners tt, ss_hot, ss_cold, ff_hot and ff_cold, and at the typical corner with ten fixed mismatch seeds where the row says so. The channel benches simulate the macro fcf_channel from its layout, extracted flat by Magic with capacitance only, so the wires between the leaves are in every figure. The loop and noise benches break the loop between `inn` and `sum`, which the macro joins, so they compose the six leaves' own extractions without the strap's few fF. The kit buffers that drive the control pins belong to the benches and come from the kit's SPICE netlist, which is why the command's table says "on the schematic". The figure given is the worst over the row's runs. The run ends in SIGNOFF PASS, and signoff/pending is empty.

| Row | Figure | Limit | Worst at | Source | Bench |
|---|---|---|---|---|---|
| function_tt | 16.1 ns | at most 40 ns | tt | extracted macro, with the logic | frame |
| function | 18.8 ns | at most 40 ns | ss_hot | extracted macro, with the logic | frame |
| inl | 0.158% | at most 0.5% | ss_cold | extracted macro | inl |
| residual | 2.62 mV | at most 6 mV | ss_cold | extracted macro | residual |
| settle | 18.7 ns | at most 40 ns | ss_hot | extracted macro | step |
| phase_margin | 80.0 deg | at least 55 deg | ff_cold | extracted leaves | loop |
| noise | 1.07 mV rms | at most 1.5 mV rms | ff_hot, 85 C | extracted leaves, an estimate from .noise | noise |
| power | 1.02 mW | at most 3 mW | tt | extracted macro | frame |
| trim | 0.52 uA | at most 1.0 uA | ss_cold, 65 uA | extracted macro, with the logic | trim |
| trim_mismatch | 0.63 uA | at most 1.0 uA | tt, 65 uA, seed 1 | extracted macro, 30 runs | trim |
| trim_temperature (stretch) | 0.52 uA | at most 3 uA | ss_hot | extracted macro | trim_temp |
| model | 0.89 mV | at most 4 mV | ss_cold | model against the extracted macro | model |
| logic_bench | 0 failures of 243 cases | 0 | | RTL in Icarus around the model | logic |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | logic_reset |
| flow_violations | 0 | 0 | | routed fcf_ctrl, sky130hd | flow |
| flow_setup | 5.46 ns | at least 0 | slow corner | routed fcf_ctrl, 5% derate | flow |
| flow_hold | 0.129 ns | at least 0 | fast corner | routed fcf_ctrl, 5% derate | flow |
| gain_tt (own) | 0.7962 V | 0.792 to 0.808 V | tt | extracted macro | inl |
| powerup (own) | 0.53 uA | at most 1.0 uA | ss_cold | extracted macro, with the logic | powerup |
| sink_code_step (own) | 0.0035 uA | at most 0.1 uA | ss_hot | extracted sink and bias | sink_step |
| sink_fine_step (own) | 0.026 uA | at most 0.05 uA | ff_hot | extracted sink | sink_dac |
| sample_edge (own) | 39.58 ns | at least 39.5 ns | ss_hot | extracted macro, with the logic | frame |
| sample_settled (own) | 0.022 mV | at most 1 mV | ss_hot | extracted macro, with the logic | frame |
| reset_after_sample (own) | 10.10 ns | at least 9 ns | ff_cold | extracted macro, with the logic | frame |
| untrimmed_input (own) | 0.60 V | at least 0 V | ss_cold | extracted macro, with the logic | untrimmed |

The residual bench also prints the part of the error that follows the residual's sign (`odd_mv`) and the part that keeps its sign (`even_mv`). The noise figure assumes that the OTA's output noise is sampled at the four window edges, which overstates it. The powerup row runs the datasheet's power-up sequence: supply, references and bias ramped over 1 us, `rst_n` released 8 us later, the trim, and the residual through VDUMP. The model row compares the model, fitted at the same corner from block runs, with five transistor frames of 0 to 0.8 pC. The flow rows take the stock OpenROAD flow's own reports at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners.

gain_tt is the transfer: the output at the `sample` edge of a frame without charge minus that of a full-scale frame, from the inl bench, on which Cf was sized. It fell from 0.8004 to 0.7962 V at tt when fcf_core got a dump gate of its own (see Layout). The likely cause is the smaller drop of the signal current across the new gate during the flattop, which leaves less charge on `isig` for window 2 to collect; no run isolated it. Cf was not resized, because the row holds with 0.4% of margin. At ff the swing reaches 0.90 V and the output 0.25 V, where every row still holds. sample_edge runs from `phs` falling at the core's steering gate, where window 2 really closes, to the `sample` edge, and reset_after_sample from that edge to `rstn` rising at the core's reset gate. sample_settled holds the output at that edge against its value after a 400 ns hold. untrimmed_input runs three frames at 110 uA after a reset with neither a trim nor a code load, and gives the margin by which `isig` and the summing node stay below vdd + 0.3 V. The `cosim_smoke` bench still prints the sample and reset delays of the logic alone, which count clock cycles and gate nothing.

The same run plants three faults in copies of the project, and each is caught:

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit_settle | The reset gate's pfet at a fifth of its width, in the schematic and the layout script | settle, 124.9 ns at ss_hot |
| fault_circuit_model | One fine unit of bit 1 164 um long in place of 264 um, in the schematic and the layout script | sink_fine_step, 0.136 uA at ff_hot |
| fault_logic | The fine search keeps its bit on `dec` low | logic_bench, 223 failures |

## Layout

fcf_channel is one hard macro, drawn by layout/fcf_channel.tcl from the six leaves' GDS. The script places each leaf, mirrored or rotated so that its pins face its neighbours, and draws every wire between them segment by segment. It stops without writing a GDS if Magic reports a cell that already existed, because two leaves with a device cell of one name would otherwise share one leaf's devices. `make layout` draws the leaves and then the macro, and writes its LEF abstract (pins at their edge labels, every used layer obstructed over the area that it covers). The datasheet gives the pin map, the layers and what the chip must provide.

| Item | Value |
|---|---|
| Outline | 199.3 x 199.4 um, 39,740 um2 |
| Area of the six leaves | 27,837 um2, 70.0% of the outline |
| Pins | references and bias on the bottom edge, logic on the right, `out` on the left for the digitizer, none on the top. `in` is the 20 um metal5 bump pad |
| Supplies | `vdd`, `vss` and `vsss` as metal5 straps from edge to edge, none across the core's shield or the pad |
| `isig` | one 9.6 um metal3 trunk from the sink's pin to the core's, and a 21.7 um branch to the cascode (limit 60 um) |
| `inn` to `sum` | a 0.8 um strap between the core's `vss` guard lines (limit 5 um) |
| `out` to the comparator | 28.3 um on metal4 (limit 40 um) |
| Phase lines | each complementary pair of one length, 33.8 to 78.2 um |

signoff/fcf_channel.toml checks the macro flat, with the same corners as the leaves:

| Check | Result in the CI run |
|---|---|
| DRC, Magic and KLayout | no violation |
| LVS against netlist/fcf_channel.spice with the leaves' schematics | 350 devices and 23 ports match |
| LEF | pins on their own nets' metal, every shape under a pin or an obstruction |
| channel_input_tau (own row), the pole of `in` at 20 uA with the sensor's 1 pF, through the pad, in reset with the input on `vdump` | 3.92 ns at ss_hot, at most 4.0 ns |
| Planted fault `layout_cascode_dump` (the cascode's `isig` branch taken from the `vdump` drop) | caught by LVS |

The macro's own row first missed at the hot corners (4.007 ns at ss_hot). In reset the cascode's drain sees the core's dump gate, and a common gate's input impedance is 1/gm plus its load over gm ro. fcf_core now has a dump gate of its own, with a 4/0.15 pfet in two fingers where the steering gate into `sum` keeps 2/0.15. It adds 0.6 fF to `isig`.

![Channel macro with its leaves outlined](doc/channel_layout.png)

Each leaf also has its own configuration of kind analog in signoff/, with Magic's and KLayout's DRC, netgen's LVS, the five locked corners and one row on that leaf alone, simulated from its own extraction. In the same CI run each ends in SIGNOFF PASS with no DRC error in either deck. The block benches simulate each leaf from its own extraction.

| Leaf | Area | LVS, devices and ports | Own row | Figure | Limit | Worst at |
|---|---|---|---|---|---|---|
| fcf_core | 8,191 um2 | 55 and 19 | phase_margin, core alone, integrating, 0.5 pF | 80.2 deg | at least 55 deg | ff_cold |
| fcf_sink | 14,051 um2 | 165 and 14 | sink_fine_step, largest fine step error | 0.026 uA | at most 0.05 uA | ff_hot |
| fcf_comparator | 1,632 um2 | 50 and 6 | comparator_delay, decision at 1 mV of settled input | 1.52 ns | at most 3 ns | ss_cold |
| fcf_comparator | | | comparator_recovery, from either rail to a right 1 mV decision | 10 ns | at most 60 ns | ss_hot |
| fcf_bias | 2,847 um2 | 23 and 5 | bias_ota_current, OTA bias current | 10.09 uA | 9.5 to 10.5 uA | ff_hot |
| fcf_bias | | | bias_saturation_margin, smallest Vds - Vdsat, sink on the pin | 81.9 mV | at least 50 mV | ff_cold |
| fcf_flip_drive | 716 um2 | 56 and 15 | flip_gap, non-overlap of the phases | 0.218 ns | at least 0.1 ns | ff_cold |
| fcf_cascode | 400 um2 | 1 and 4 | cascode_tau, input time constant at 20 uA, pad and 3 fF of route | 3.91 ns | at most 4.0 ns | ss_hot |
| Sum | 27,837 um2 | | | | | |

Two planted layout faults are caught by LVS: `layout_cf_plates` in fcf_core.toml (Cf's plates exchanged in the layout script) and `layout_sink_unit` in fcf_sink.toml (the unit of coarse bit 2 strapped to the source of bit 1).

![Drawn leaves at one scale](doc/leaves_layout.png)

The schematic of each leaf says what is drawn, device by device: a finger or a run of fingers is an instance of its own where the layout splits a device for a common centroid, and the dummies are in the schematic too. Each generated device cell carries its leaf's name (`fcf_bias_mirror`). The datasheet's Layout section gives the matching of each leaf.

The comparator bench times its 1 mV decisions after a settled input. The comparator_recovery bench steps the input from either rail to 1 mV across VREF between 4 and 30 ns before a strobe, and gives the shortest time from which every decision is right. The trim strobes at least 60 ns after `out` comes back from its largest excursion, so the row holds the recovery to 60 ns.

## Block benches

These figures are from `make blocks` at typical, `make comparator-offset` (20 seeds) and `make model-mismatch` (the offsets bench over 20 seeds), run on 20 Dec 2026 on the design as committed, from `make ota-gain` (ff_hot and ss_cold), run earlier that day on the same OTA, which has not changed since, and from the CI run and the model's make targets where the row says so. Every drawn leaf is its extraction wherever a bench uses it, the channel's benches use the extracted macro, and fcf_ota on its own is its schematic without wire loads. They check each block against its share of the budget and gate nothing.

| Block | Figure | Value | Budget |
|---|---|---|---|
| fcf_ota | Open-loop gain over 0.22 to 1.31 V out (tt, ff_hot, ss_cold) | 88.6, 85.4, 90.2 dB | at least 70 dB |
| fcf_ota | Supply current | 455 uA | about 450 uA |
| fcf_ota | Slew, rising and falling | 182, 126 V/us | at least 100 V/us |
| fcf_core | Two flip gates in series (tt) | 1.33 kohm | under 2.6 kohm at ss_cold |
| fcf_core | Reset gate (tt) | 1.07 kohm | under 4.8 kohm |
| fcf_sink | Coarse and fine LSB | 7.503, 0.590 uA | 7.5, 0.6 uA |
| fcf_sink | Worst coarse and fine step error | 0.011, 0.013 uA | |
| fcf_sink | Output conductance at full code | 0.043 uS | well under 10 uS |
| fcf_sink | Capacitance added to isig | 39 fF | about 0.1 pF with the cascode's |
| fcf_sink | Bias line noise against the DAC's, 1 to 10 MHz | 5.4% | under 10% |
| fcf_cascode | Input time constant at 20 uA, bump pad and 3 fF of route | **3.33 ns, over budget** | under 2.5 ns |
| fcf_cascode | Capacitance added to isig | 69 fF | about 0.1 pF with the sink's |
| fcf_bias | `ib_sink` into the sink's replica (tt, and over the five corners in the bias_mirror bench) | 10.22 uA, 10.05 to 10.28 uA | 10 uA |
| fcf_comparator | Decision delay at 1 mV of settled input | 1.05 ns | under 3 ns |
| fcf_comparator | Recovery from either rail to a right 1 mV decision | 8 ns | under 60 ns |
| fcf_comparator | Input-referred offset sigma, 20 seeds | 3.69 mV | at most 6 mV |
| fcf_comparator | Kickback on the input | 0.74 mV | |
| fcf_channel | Rest level at zero charge against VREF, sigma over 20 seeds (range -1.3 to 11.4 mV) | 3.3 mV | |
| fcf_channel | Comparator offset in the channel, sigma over 20 seeds | 4.7 mV | at most 6 mV |
| fcf_ctrl | `bias_fast` falls after `rst_n` rises (cosim_smoke) | 23.4 ns | after the synchroniser |
| fcf_ctrl | `done` after a code load, from `rst_n` rising (cosim_smoke) | 23.5 ns | after the synchroniser |
| fcf_ctrl | Routed on sky130hd: cells, power at the fast corner (flow, CI run) | 2,206 um2, 0.327 mW | |
| model | Cf at tt, ss, ff (model bench in the CI run) | 0.999, 1.119, 0.886 pF | 1.00 pF at tt |
| model | Window 2 against 50 ns, over the five corners | -0.33 to -0.26 ns | |
| model | Rest level against VREF, over the five corners | 2.8 to 7.2 mV | |
| model | Coarse and fine unit at tt, in the channel with `ib_sink` from fcf_bias | 7.643, 0.601 uA | 7.5, 0.6 uA |
| model | Frame noise of the model against the .noise estimate, over the five corners | within 0.3% | |
| model | 10,000 frames at tt with noise (`make model-records`): INL, rms | 0.008%, 0.99 mV | |
| model | Trim over 1,000 mismatch draws by fcf_ctrl (`make trim-population`): mean, sigma, worst | 0.25, 0.18, 0.66 uA | at most 1.0 uA |

The cascode's input time constant misses the plan's 2.5 ns because a single pfet of the kit reaches at most about 17.5 gm/Id at 20 uA, so the sensor's 1 pF alone gives 2.9 ns. Its own row holds it at 4.0 ns, and the macro's row holds the same 4.0 ns through the pad and the wires, which the datasheet's arrival margin assumes. The `arrival` bench (`make datasheet-margins`) shows that at 20 uA a full-scale step must reach its midpoint at least 10 ns before window 2 opens for an error under 1 mV. The frame benches bring it 14 ns before, so their figures do not show it. The comparator's preamplifier takes its bias from the supply through a res_high_po tail, not from `ibias`. It has no feedback loop, so it has no start-up state. The rest level comes from the `offsets` bench, a frame without charge with the code's current cancelled, and the comparator offset in the channel from the same bench, with the output ramped through VREF at 0.1 mV/ns and the comparator strobed every 10 ns. The comparator's offset sigma in the channel reads 4.7 mV on the macro, against 3.7 mV on the joined leaves before and 3.69 mV for the comparator alone. The flat extraction orders its devices differently, so the same 20 seeds give each device other draws, and a sigma from 20 seeds is known only to about 16%. No run separated the wires' part. The trim's residual rows, run with the macro and its mismatch, still hold (0.63 uA at worst over 30 runs).

## Sign-off

The project needs the machine's `signoff` command, which judges every row above against the locked limits in signoff/fcf.limits.toml. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending, a run ends in SIGNOFF OPEN. signoff/fcf.toml lists fcf_channel with its layout, the leaf cells and the benches of the channel. The command benches that build their own decks (model, trim_temp) name fcf_channel in their cell lists and take it from the command alone, so each of their decks holds one fcf_channel, the extracted macro. signoff/fcf_channel.toml checks the macro, and each drawn leaf has a configuration of its own (signoff/fcf_core.toml, fcf_sink.toml, fcf_comparator.toml, fcf_cascode.toml, fcf_bias.toml and fcf_flip_drive.toml) with its DRC, LVS, extraction and one row on that leaf alone.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job: the trim and a few full-scale frames of the whole channel at typical, printing its figures and writing doc/frame_tt.png.

    make frame

The second builds the logic and every leaf's layout from source, runs the project's own tests and then `signoff run` over every configuration in signoff/, the whole channel last. .ci/run calls it.

    make test

`make blocks` runs the block benches at typical, `make ota-gain` runs the OTA's open-loop gain over the output range at ff_hot and ss_cold, `make comparator-offset` runs the comparator over 20 mismatch seeds, and `make mismatch` runs the channel's rest level and comparator offset over 20 mismatch seeds. `make layout` draws every leaf and then the macro into build/layout, with the macro's LEF. `make layout-LEAF` (for example `make layout-fcf_sink`) draws one leaf, `make layout-macro` redraws the macro from the leaves' GDS, `make layout-plot` writes doc/leaves_layout.png and `make channel-plot` doc/channel_layout.png. Every target that simulates a drawn leaf first draws each leaf, and the macro, whose GDS is missing or older than its script (`make leaves`), so `make frame` also works on a fresh clone. `signoff sim signoff/fcf.toml BENCH --corner tt --samples 0` runs one bench at one corner.

The model and the logic have their own targets:

| Target | What it does |
|---|---|
| `make model-parameters` | Runs the model bench at tt and keeps its fit in model/parameters/tt.json, which the logic bench reads |
| `make model-mismatch` | Runs the sink DAC and offsets benches over 20 mismatch seeds and writes the sigmas to model/parameters/mismatch.json |
| `make model-records` | 10,000 frames on the model with its noise: INL and rms noise |
| `make logic` | The logic bench and the reset test in Icarus |
| `make trim-population` | 1,000 mismatch draws trimmed by fcf_ctrl in the logic bench's harness, and doc/trim_residual_histogram.png |
| `make flow` | fcf_ctrl through the stock OpenROAD flow in build/flow |
| `make datasheet-plots`, `make datasheet-margins` | The datasheet's curves at tt (schematic and extracted leaves), and the arrival and overload benches at every corner |
| `make crossed` | The block benches, step, loop and frame at ten crossed corners, outside CI (crossed/README.md) |

| Item | Tool | Version seen |
|---|---|---|
| Circuit simulation, d_cosim | ngspice | 45 |
| Logic for d_cosim | Verilator | 5.046 |
| Layout, extraction and LVS | Magic, netgen, KLayout | 8.3.629, 1.5.321, 0.30.8 |
| Logic bench and reset test | Icarus Verilog, cocotb | 13.0, 2.1.0 |
| Logic flow | OpenROAD-flow-scripts with Yosys and OpenROAD, sky130hd | Yosys 0.69, OpenROAD 26Q2 |
| Sign-off | signoff | 1.6c |
| Scripts, model and tests | Python 3 with numpy, pytest, matplotlib | 3.11 |

## Run times

One ngspice thread a run, four runs at a time (`SIGNOFF_JOBS`, 4 by default). Times are wall-clock seconds of one run (the median), taken from the file times in each run's folder of the final CI run on a clean clone on 20 Dec 2026 on 8 cores, at commit 27edbb4. That `signoff run signoff/fcf.toml` took 22.4 minutes, of which the three planted faults took 154 s, and the seven configurations of the macro and the leaves took 7 minutes together. The whole of .ci/run took 29.1 minutes and **97.7 CPU minutes** (user and system time of every process it ran).

This misses the 70 CPU minutes that the project aims at. The same design gave identical figures in four runs on this machine that afternoon: `make test` took 71.8 CPU minutes, and three CI runs took 84.6 (at 997e22f), 94.3 (at f998bfe) and 97.7 (the final run). The commits between them change only the documents, two layout procedures that leave the GDS unchanged, and one bench's loop that leaves its figures unchanged. The trim deck took a median of 24, 32, 33 and 35 s a run in them: this machine's speed moves by a third from one hour to the next. The channel benches are about 80% of the cost, and the trim alone 28%. No row, corner, current or mismatch sample was dropped. The runs were made shorter in these ways, each checked against the figures before it:

| Change | Benches | Effect |
|---|---|---|
| A digital clock (d_osc) in place of a pulse source, whose edges cut the time step every 5 ns | frame, trim, powerup, untrimmed, trim_temp | a third fewer time points |
| KLU as the sparse solver | every channel deck | about a sixth less time |
| A step limit of 1 ns (3 ns in trim and powerup) in place of 0.2 or 0.5 ns | frame, inl, step, residual, untrimmed, trim, powerup, the model's decks | about half the time; settle figures move by up to 0.4 ns |
| The clock stopped in the first frame's reset, the dump averaged over 200 ns in place of 500 ns after 1 us | trim, powerup, trim_temp | 1,330 in place of 2,250 ns a trim; residuals within 1 nA |
| ngspice's analog trtol of 7, which XSPICE lowers to 1 | trim, powerup, trim_temp | 40% less time; codes unchanged, residuals within 1 nA |
| Five transistor frames in a deck of their own, in place of the INL bench's nine | model | 1,320 in place of 2,200 ns |
| The macro's input pole from an AC run | channel_input | a few seconds in place of 80 s a corner |

| Bench | Runs | Seconds a run | What it runs |
|---|---|---|---|
| trim | 45 | 35 | Trim at 20, 65 and 110 uA at five corners, and 30 mismatch runs |
| model | 5 | 156 | Block runs for the fit (sink, OTA gain, loop, trim window, comparator, noise, core frames), then five transistor frames |
| frame | 5 | 97 | fcf_channel with fcf_ctrl in d_cosim: trim at 65 uA, frames of 0 and 0.8 pC, settle and reset held 400 ns |
| inl | 5 | 68 | Nine frames from 0 to 0.8 pC |
| trim_temp | 5 | 57 | Trim at 27 C, then the residual at -20 and 85 C |
| powerup | 5 | 51 | Supply ramp, 8 us in reset, trim at 65 uA, residual through VDUMP |
| residual | 5 | 31 | Frames with +3, 0 and -3 uA of residual |
| noise | 5 | 29 | .noise of the integrating configuration, frame weighting in Python |
| step | 5 | 27 | Full-scale frame at fixed codes, settle and reset held 400 ns |
| untrimmed | 5 | 24 | Three frames at 110 uA with neither a trim nor a code load |
| loop | 5 | 19 | Tian probe at the inn/sum join, integrating and reset configurations |
| flow | 1 | 224 | fcf_ctrl through the OpenROAD flow, slow and fast corners |
| logic, logic_reset | 1 each | 8, 0.4 | fcf_ctrl in Icarus |
| sink_step, sink_dac | 5 each | 7, 3 | Sink current after a code change, sink steps |

`cosim_smoke` does not run in CI, because no row reads it. `make blocks` runs it.

## Files

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one hand-written SPICE subcircuit a file |
| netlist/ | fcf_channel, the netlist that the macro's LVS matches |
| layout/ | One Magic script a drawn leaf, the macro's script fcf_channel.tcl, and in layout/lib the drawing procedures that they share |
| rtl/ | fcf_ctrl, its d_cosim wrapper and build |
| benches/ | ngspice decks and their shared bench conditions |
| model/ | The channel model, its fit (the model bench), the mismatch sigmas, the long records, and the fitted parameters in model/parameters |
| logic/ | The cocotb bench of fcf_ctrl around the model, the reset test and the trim population |
| flow/ | OpenROAD flow settings and constraints of fcf_ctrl |
| scripts/ | Command benches (noise, trim_temp, flow), the settling and INL measurements that the benches run after ngspice, and the plots |
| tests/ | Tests of the scripts, the model and the logic harness, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | Configuration, locked limits and the pending list |
| crossed/ | Block benches at crossed corners, outside CI |
| doc/ | Datasheet, design review, design failures |
