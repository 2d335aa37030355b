# alpen-flip datasheet

## Design

alpen-flip reads one pixel of a DEPFET-type sensor. The sensor's drain current enters through a common-gate pfet cascode (`in` to `isig`). A resistor DAC sinks the sensor's bias current from `isig`, and what is left is integrated by a flip capacitor filter: one OTA with Cf = 1 pF (cap_mim_m3_1, 22.2 um square) in feedback. The filter integrates the baseline for 50 ns, flips Cf during a 30 ns flattop, and integrates baseline plus signal for another 50 ns, so that the baseline cancels. The settled output is

    out = VREF - Q / Cf

where Q is the signal current integrated over the second window. The output rests at VREF = 1.15 V and reaches 0.35 V for 0.8 pC. A StrongARM comparator senses the sign of the residual against VREF, and a binary search in the control logic sets the DAC codes. The logic can also load stored codes, so that a pixel trimmed on the tester needs no new trim in the camera.

A Python model of the channel (model/channel.py) gives the settled output, the trim decisions and the frame noise from the same effects, one function each. Its parameters are fitted by the `model` bench at each corner from block simulations of the sink, the OTA, the loop, the comparator and the core alone, and it is compared there with five transistor frames.

| Block | Cell | Contents |
|---|---|---|
| Bias | fcf_bias | nfet mirror from the 10 uA `ibias` current, pfet mirror for the sink replica |
| Input cascode | fcf_cascode | 96/0.18 pfet in its own n-well tied to `in` |
| Bias-current sink | fcf_sink | 4-bit coarse DAC (7.5 uA), 4-bit fine DAC (0.6 uA), res_high_po units under nfet cascodes, replica-set cascode line |
| OTA | fcf_ota | Folded-cascode stage with an nfet pair, common-source output stage, Miller compensation, about 455 uA. Part of fcf_core |
| Filter core | fcf_core | The OTA, Cf, a 14 fF top plate compensation capacitor, four flip transmission gates, the reset switch and the input steering. Drawn in Magic and simulated from its extraction |
| Flip drivers | fcf_flip_drive | Break-before-make phase generators and gate drivers for fcf_core |
| Comparator | fcf_comparator | Resistor-loaded preamplifier with a res_high_po tail from the supply, StrongARM, NAND SR latch |
| Control | fcf_ctrl | Frame sequencer and binary-search trim, SystemVerilog |

## Ports of fcf_channel

| Port | Direction | Level | Function |
|---|---|---|---|
| in | input | 1.3 to 1.8 V | Sensor drain current, 20 to 110 uA bias plus signal |
| vcasc | input | 0.8 V | Gate of the input cascode |
| vref | input | 1.15 V | Filter and comparator reference |
| vdump | input | 1.15 V | Takes the input current outside the windows |
| ibias | input | 10 uA | Bias current, sunk into the cell |
| rst, swin, flip, strobe | input | 1.8 V logic | From fcf_ctrl |
| bias_fast | input | 1.8 V logic | From fcf_ctrl. High while the logic is held in reset, and bypasses the filter of the sink's bias line |
| c3..c0, f3..f0 | input | 1.8 V logic | Coarse and fine sink codes, MSB first |
| out | output | 0.24 to 1.3 V | Filter output, drives the ADC (0.5 pF). 0.35 V at full scale with a nominal Cf |
| dec | output | 1.8 V logic | 1 while `out` is below `vref` at the strobe |
| vdd, vss | supply | 1.71 to 1.89 V, 0 V | Supply |
| vsss | supply | 0 V | Return of the sink, so the sensor current stays out of vss |

## Ports of fcf_ctrl

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | Reset, active low. It is asserted at once and released to the logic through a two-flop synchroniser, so you can release it at any time against `clk` |
| trim | input | Sampled on the first clock edge after the release has passed the synchroniser. High runs the trim search |
| dec | input | Comparator decision, read on the clock edge after `strobe` |
| load | input | Sampled with `trim`, and with `trim` low. High loads `coarse_in` and `fine_in` |
| coarse_in[3:0], fine_in[3:0] | input | Stored codes, held while `load` is sampled |
| rst, swin, flip, strobe | output | Filter phases and comparator strobe, to fcf_channel |
| coarse[3:0], fine[3:0] | output | Sink codes, to fcf_channel (c3..c0, f3..f0) |
| done | output | High once the trim has finished or the codes are loaded |
| sample | output | One-cycle pulse, the ADC's sample edge |
| bias_fast | output | High while the logic is held in reset, to fcf_channel |

Every output comes from a register. After reset the outputs are `rst` 1, `bias_fast` 1 and every other output 0. The logic leaves reset on the third rising edge of `clk` after `rst_n` rises, or on the second if `rst_n` rises just before an edge. On that edge `bias_fast` falls, `trim` and `load` are sampled, and the first reset phase starts.

## Frame timing

The control logic runs from a 100 MHz clock. A frame is 22 cycles (220 ns, 4.55 MHz).

| Phase | Cycles | rst | swin | flip | Notes |
|---|---|---|---|---|---|
| Reset | 4 | 1 | 0 | 1, then 0 | flip falls one cycle after rst rises, once Cf is empty |
| Window 1 | 5 | 0 | 1 | 0 | Baseline integrated |
| Flattop | 3 | 0 | 0 | 0, then 1 | flip rises one cycle after swin falls |
| Window 2 | 5 | 0 | 1 | 1 | Baseline plus signal integrated |
| Settle | 5 | 0 | 0 | 1 | `sample` is high in the last cycle |

The ADC samples `out` on the rising edge of `sample`, 40 ns after window 2 closes, and `rst` rises 10 ns later. Both windows come from the same register, so they are equally long.

## Power-up

The sink's cascode line is filtered by 1.07 Mohm and 10 pF, so it must be charged before the first trim step. While `rst_n` is low, fcf_ctrl holds `bias_fast` high and the filter is bypassed. The line then follows the sink's replica, which settles with a time constant of about 0.7 us (powerup bench, schematic, tt). To power up, you follow these steps:

1. Hold `rst_n` low.
2. Ramp vdd, and bring up `ibias`, `vref`, `vdump` and `vcasc` with it.
3. Keep `rst_n` low for at least 8 us after vdd, `ibias` and the references are within range.
4. Release `rst_n`. After the synchroniser's two edges `bias_fast` falls, and the trim or the frames start. In `cosim_smoke` at tt, `bias_fast` falls 23.4 ns after `rst_n` rises.

A reset of the logic later on needs no wait, because the line stays charged. The `powerup` bench runs this sequence at every corner with a 1 us ramp. In the CI run of 19 Dec 2026 (extracted core, other blocks on their schematics) the line is within 0.11 mV of its final value at the release (`line_error_mv`), and the trim that follows meets the residual limit (see the README).

## Trim procedure

The sink must match the sensor's bias current of each pixel to within 1 uA. You run the trim on the tester with the sensor biased and no signal:

1. Bias the sensor and hold it dark.
2. Hold `trim` high and release `rst_n`, at least 8 us after power-up.
3. Wait for `done`, 104 cycles (1.04 us) after the logic leaves reset. In `cosim_smoke` at tt, `done` rises 1.064 us after `rst_n`.
4. Read `coarse` and `fine` from fcf_ctrl and store them for the pixel. Frames run with these codes from then on.

In the camera you load the stored codes after power-up instead of trimming again:

1. Power up as above, with `rst_n` low for at least 8 us.
2. Set `coarse_in` and `fine_in` to the pixel's stored codes, hold `load` high and `trim` low.
3. Release `rst_n`. On the edge on which the logic leaves reset the codes are loaded, `done` rises and frames start. In `cosim_smoke` at tt, `done` rises 23.5 ns after `rst_n`.

If `trim` and `load` are both high, the trim runs. With both low, frames run with codes 0.

Each trim step resets Cf, integrates the residual for one unflipped window and strobes the comparator in the second of two hold cycles. A bit stays set while `dec` is 1 (the sink is still too small). The coarse bits use 4-cycle windows with the fine code held at 0001, so that a large residual cannot lift the summing node far above vdd. The fine bits use 10-cycle windows for a small offset error.

## Electrical characteristics

Limits are the specification's. "CI" is `signoff run signoff/fcf.toml` in the CI run of 19 Dec 2026 on a clean clone, over the corners tt, ss_hot, ss_cold, ff_hot and ff_cold. In that run, and in every other run named here, fcf_core is simulated from its extraction (capacitance only) unless the source says schematic, and the other blocks on their schematics. "Schematic" figures come from `signoff sim signoff/fcf.toml step residual loop --schematic --samples 0` on the same design. Each figure is the worst over the corners unless a condition is given.

| Parameter | Condition | Value | Limit | Source | Run |
|---|---|---|---|---|---|
| Full-scale frame settled to 1 mV, trimmed channel | tt / every corner | 15.8 / 18.4 ns | at most 40 ns | extracted core, with the logic | CI, frame |
| 0.8 V step settled to 1 mV | every corner | 17.8 ns schematic, 17.9 ns extracted (ss_hot) | at most 40 ns | schematic and extracted core | step |
| Endpoint INL, 0 to 0.8 pC | every corner | 0.078% (ss_cold) | at most 0.5% | extracted core | CI, inl |
| Endpoint INL with frame noise | tt, 10,000 frames | 0.008% | | model | `make model-records` |
| Output error for a 3 uA residual | every corner | 1.71 mV schematic (ss_hot), 1.96 mV extracted (ff_hot) | at most 6 mV | schematic and extracted core | residual |
| Phase margin, integrating, 0.5 pF | every corner | 84.5 deg schematic, 81.2 deg extracted (ff_hot) | at least 55 deg | schematic and extracted core | loop |
| Output noise, 110 uA sunk | 85 C | 1.05 mV rms (ff_hot) | at most 1.5 mV rms | extracted core, an estimate from .noise | CI, noise |
| Frame noise of the model against the .noise estimate | every corner, at the corner's temperature | within 0.4% (0.98 against 0.98 mV rms at tt) | | model and extracted core | CI, model |
| Output noise of 10,000 model frames | tt | 0.99 mV rms | | model | `make model-records` |
| Supply power, sensor current excluded | tt | 1.02 mW | at most 3 mW | extracted core | CI, frame |
| Power of fcf_ctrl | fast corner, OpenSTA's default activity | 0.315 mW | | routed logic | CI, flow |
| Residual after trim | 20, 65, 110 uA | 0.52 uA (ff_cold, 110 uA) | at most 1.0 uA | extracted core, with the logic | CI, trim |
| Residual after trim, mismatch | tt, 10 seeds | 0.58 uA | at most 1.0 uA | extracted core, with the logic | CI, trim |
| Residual after trim, mismatch population | tt, 1,000 draws, 20 to 110 uA | mean 0.28, sigma 0.18, worst 0.67 uA | at most 1.0 uA | model, trimmed by fcf_ctrl | `make trim-population` |
| Residual after power-up and trim | 65 uA | 0.36 uA | at most 1.0 uA | extracted core, with the logic | CI, powerup |
| Drift of a trim made at 27 C | -20 to 85 C | 0.91 uA (ss_hot) | 3 uA (stretch) | extracted core, with the logic | CI, trim_temp |
| Model against five transistor frames | every corner | 0.22 mV (ss_hot) | at most 4 mV | model and extracted core | CI, model |
| Latest arrival of the signal step before window 2 for an error under 1 mV | 20 uA of sensor bias, full scale | 10 ns (tt, ss_hot, ff_hot), 7 ns (ss_cold, ff_cold) | | extracted core | `make datasheet-margins`, arrival |
| Output during a frame of twice full scale (1.6 pC) | every corner | 6 to 11 mV | | extracted core | `make datasheet-margins`, overload |
| Error of the full-scale frame after the overload | every corner | 0.08 mV | | extracted core | `make datasheet-margins`, overload |
| Output offset at zero charge, sigma | tt, 20 seeds | 2.8 mV | | extracted core | `make mismatch`, offsets |
| Comparator offset in the channel, sigma | tt, 20 seeds | 4.39 mV | | extracted core | `make mismatch`, offsets |
| fcf_ctrl setup and hold slack, 5% derate | slow and fast corners | 5.37 and 0.107 ns | at least 0 | routed logic | CI, flow |
| fcf_core area | | 7,951 um2 | | layout | CI, `signoff run signoff/fcf_core.toml` |

The arrival is the midpoint of a 2 ns step, measured in steps of 25, 15, 10, 7, 5, 3 and 1 ns before window 2 opens. The last lead that still gives an error under 1 mV is quoted, so the true limit lies between it and the next later step. At 20 uA the cascode's input time constant is longest, which sets this margin. The frame benches bring the step 14 ns before window 2. During an overload the output stops near ground, and the reset that follows restores the next frame.

The extracted core settles about as fast as the schematic (17.9 against 17.8 ns at the worst corner). Layout raises the worst residual error from 1.71 to 1.96 mV and lowers the worst phase margin from 84.5 to 81.2 deg. It also lowers the full-scale swing by about 5% at tt, because the drawn Cf with its parasitics is 1.07 pF there (model fit).

## Layout

fcf_core is drawn in Magic from the kit's device generators by layout/fcf_core.tcl (`make layout`). It measures 128 x 61.5 um (7,951 um2, from `signoff run signoff/fcf_core.toml` in the CI run of 19 Dec 2026). Every channel bench simulates it from its extraction, capacitance only, while the other blocks are simulated on their schematics.

![fcf_core layout](fcf_core_layout.png)

The OTA sits on the left, with its pfet load and fold sources along the top and the input pair and folding mirror below, both common-centroid with dummies. The Miller capacitor is in the middle. Cf is on the right, with its top plate gates above it, its bottom plate gates below it, and the reset gate on its `out` side. The summing node is a short trunk on the far side of Cf, next to the compensation capacitor and the input steering gates. Every port is a labelled pin on metal, and the phase lines enter along the right edge.

## Curves

![Transfer and INL at typical](transfer_tt.png)

Settled output and endpoint INL at tt, from the inl bench on the schematic and on the extracted core (`make datasheet-plots`). The extracted core's larger Cf gives it less swing for the same charge.

![Settling at typical](settling_tt.png)

Distance from the final value after window 2 closes and after the reset of a full-scale frame, at tt, from the step bench on the schematic and on the extracted core (`make datasheet-plots`). The dashed line is the 1 mV band.

![Trim residual over a mismatch population](trim_residual_histogram.png)

Residual after trim for 1,000 mismatch draws of the sink's bit currents and the comparator's offset, with sensor currents from 20 to 110 uA, each trimmed by fcf_ctrl in the logic bench's harness around the model at tt (`make trim-population`). The search ends on the last code whose sink is still too small, so the residual lies mostly between zero and one fine step. The comparator's offset takes a few draws about 0.1 uA below zero.

![Trim and frames at typical](frame_tt.png)

The frame bench at the typical corner (extracted core, other blocks schematic, `make frame`): the trim search, a frame without signal, a full-scale frame, and a full-scale frame whose settle and reset phases are held for 400 ns.
