# alpen-flip datasheet

## Design

alpen-flip reads one pixel of a DEPFET-type sensor. The sensor's drain current enters through a common-gate pfet cascode (`in` to `isig`). A resistor DAC sinks the sensor's bias current from `isig`, and what is left is integrated by a flip capacitor filter: one OTA with Cf = 1 pF in feedback (a cap_mim_m3_1 of 21.30 um square, which with the compensation capacitor and the drawn wiring from `out` and its top plate to the summing node gives 1.00 pF at tt). The filter integrates the baseline for 50 ns, flips Cf during a 30 ns flattop, and integrates baseline plus signal for another 50 ns, so that the baseline cancels. The settled output is

    out = VREF - Q / Cf

where Q is the signal current integrated over the second window. The output rests at VREF = 1.15 V and reaches 0.35 V for 0.8 pC. A StrongARM comparator senses the sign of the residual against VREF, and a binary search in the control logic sets the DAC codes. The logic can also load stored codes, so that a pixel trimmed on the tester needs no new trim in the camera.

A Python model of the channel (model/channel.py) gives the settled output, the trim decisions and the frame noise from the same effects, one function each. Its parameters are fitted by the `model` bench at each corner from block simulations of the sink, the OTA, the loop, the comparator and the core alone, and it is compared there with five transistor frames.

| Block | Cell | Contents |
|---|---|---|
| Bias | fcf_bias | nfet mirror from the 10 uA `ibias` current, pfet mirror with a cascoded input for the sink replica |
| Input cascode | fcf_cascode | 84/0.18 pfet in its own n-well tied to `in`, under the sensor's bump pad, with a guard ring on `vss` |
| Bias-current sink | fcf_sink | 4-bit coarse DAC (7.5 uA), 4-bit fine DAC (0.6 uA), res_high_po units under nfet cascodes, replica-set cascode line |
| OTA | fcf_ota | Folded-cascode stage with an nfet pair, common-source output stage, Miller compensation, about 455 uA. Part of fcf_core |
| Filter core | fcf_core | The OTA, Cf, a 30 fF top plate compensation capacitor, four flip transmission gates, the reset switch and the input steering, with a metal5 shield on `vss` over Cf |
| Flip drivers | fcf_flip_drive | Break-before-make phase generators and gate drivers for fcf_core |
| Comparator | fcf_comparator | Resistor-loaded preamplifier with a res_high_po tail from the supply, StrongARM, NAND SR latch |
| Control | fcf_ctrl | Frame sequencer and binary-search trim, SystemVerilog |

Every analog leaf is drawn in Magic from the kit's device generators, and one Magic script places and wires the six leaves into the hard macro fcf_channel (see Macro). The channel benches simulate the macro's extraction and the block benches each leaf's own, capacitance only. The loop and noise benches break the loop between `inn` and `sum`, which the macro joins, so they compose the leaves' own extractions.

## Ports of fcf_channel

| Port | Direction | Level | Function |
|---|---|---|---|
| in | input | 1.3 to 1.8 V | Sensor drain current, 20 to 110 uA bias plus signal, on the 20 um bump pad |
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
| done | output | High once the trim has finished or the codes are loaded. Until then frames keep both windows closed |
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

A reset of the logic later on needs no wait, because the line stays charged. The `powerup` bench runs this sequence at every corner with a 1 us ramp. In the CI run of 20 Dec 2026 (the macro extracted) the line is within 0.12 mV of its final value at the release (`line_error_mv`), and the trim that follows meets the residual limit (see the README).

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

If `trim` and `load` are both high, the trim runs. With both low, frames run with codes 0 and both windows closed, so the sensor current flows into `vdump` and nothing is integrated. `out` then stays at its reset level until a reset with `trim` or `load` high. The `untrimmed` bench runs such frames at 110 uA at every corner and holds `isig` and the summing node below vdd + 0.3 V, where the steering gates' junctions would start to conduct into the vdd well.

Each trim step resets Cf, integrates the residual for one unflipped window and strobes the comparator in the second of two hold cycles. A bit stays set while `dec` is 1 (the sink is still too small). The coarse bits use 4-cycle windows with the fine code held at 0001, so that a large residual cannot lift the summing node far above vdd. The fine bits use 10-cycle windows for a small offset error.

## Electrical characteristics

Limits are the specification's. "CI" is `signoff run signoff/fcf.toml` in the CI run of 20 Dec 2026 on a clean clone, over the corners tt, ss_hot, ss_cold, ff_hot and ff_cold. In that run, and in every other run named here, the channel benches simulate the macro's extraction and the block benches each leaf's (capacitance only) unless the source says schematic. "Schematic" figures come from `signoff sim signoff/fcf.toml step residual loop --schematic --samples 0` on the same design. Each figure is the worst over the corners unless a condition is given.

| Parameter | Condition | Value | Limit | Source | Run |
|---|---|---|---|---|---|
| Full-scale frame settled to 1 mV, trimmed channel | tt / every corner | 16.1 / 18.8 ns | at most 40 ns | extracted macro, with the logic | CI, frame |
| 0.8 V step settled to 1 mV | every corner | 18.0 ns schematic (ss_hot), 18.7 ns extracted (ss_hot) | at most 40 ns | schematic and extracted macro | step |
| Transfer for 0.8 pC, out at `sample` of a frame without charge minus that of a full-scale frame | tt | 0.7962 V extracted, 0.838 V schematic | 0.792 to 0.808 V extracted (own row) | extracted macro and schematic | CI, inl |
| Endpoint INL, 0 to 0.8 pC | every corner | 0.158% (ss_cold) | at most 0.5% | extracted macro | CI, inl |
| Endpoint INL with frame noise | tt, 10,000 frames | 0.008% | | model | `make model-records` |
| Output error for a 3 uA residual | every corner | 2.62 mV extracted (ss_cold), 7.76 mV schematic (ff_hot) | at most 6 mV, extracted | extracted macro and schematic | residual |
| Phase margin, integrating, 0.5 pF | every corner | 84.7 deg schematic (ff_hot), 80.0 deg extracted (ff_cold) | at least 55 deg | schematic and extracted leaves | loop |
| Output noise, 110 uA sunk | 85 C | 1.07 mV rms (ff_hot) | at most 1.5 mV rms | extracted leaves, an estimate from .noise | CI, noise |
| Frame noise of the model against the .noise estimate | every corner, at the corner's temperature | within 0.3% (0.988 against 0.989 mV rms at tt) | | model and extracted leaves | CI, model |
| Output noise of 10,000 model frames | tt | 0.99 mV rms | | model | `make model-records` |
| Supply power, sensor current excluded | tt | 1.02 mW | at most 3 mW | extracted macro | CI, frame |
| Power of fcf_ctrl | fast corner, OpenSTA's default activity | 0.327 mW | | routed logic | CI, flow |
| Residual after trim | 20, 65, 110 uA | 0.52 uA (ss_cold, 65 uA) | at most 1.0 uA | extracted macro, with the logic | CI, trim |
| Residual after trim, mismatch | tt, 10 seeds | 0.63 uA | at most 1.0 uA | extracted macro, with the logic | CI, trim |
| Residual after trim, mismatch population | tt, 1,000 draws, 20 to 110 uA | mean 0.25, sigma 0.18, worst 0.66 uA | at most 1.0 uA | model, trimmed by fcf_ctrl | `make trim-population` |
| Residual after power-up and trim | 65 uA | 0.53 uA (ss_cold) | at most 1.0 uA | extracted macro, with the logic | CI, powerup |
| Drift of a trim made at 27 C | -20 to 85 C | 0.52 uA (ss_hot) | 3 uA (stretch) | extracted macro, with the logic | CI, trim_temp |
| Model against five transistor frames | every corner | 0.89 mV (ss_cold) | at most 4 mV | model and extracted macro | CI, model |
| `sample` edge after window 2 closes at the core's steering gate | every corner | 39.58 ns (ss_hot) | at least 39.5 ns (own row) | extracted macro, with the logic | CI, frame |
| Output at the `sample` edge against its value after 400 ns | every corner | 0.022 mV (ss_hot) | at most 1 mV (own row) | extracted macro, with the logic | CI, frame |
| Reset gate opens after the `sample` edge | every corner | 10.10 ns (ff_cold) | at least 9 ns (own row) | extracted macro, with the logic | CI, frame |
| Margin of `isig` and the summing node below vdd + 0.3 V, untrimmed frames at 110 uA | every corner | 0.60 V (ss_cold) | at least 0 (own row) | extracted macro, with the logic | CI, untrimmed |
| Input time constant at 20 uA through the bump pad, input on `vdump` | every corner | 3.92 ns (ss_hot) | at most 4.0 ns (own row) | extracted macro | CI, fcf_channel.toml |
| Latest arrival of the signal step before window 2 for an error under 1 mV | 20 uA of sensor bias, full scale | 10 ns (tt, ss_hot, ff_hot), 7 ns (ss_cold, ff_cold) | | extracted macro | `make datasheet-margins`, arrival |
| Output during a frame of twice full scale (1.6 pC) | every corner | 6 to 11 mV | | extracted macro | `make datasheet-margins`, overload |
| Error of the full-scale frame after the overload | every corner | 0.07 mV | | extracted macro | `make datasheet-margins`, overload |
| Output offset at zero charge, sigma | tt, 20 seeds | 3.3 mV | | extracted macro | `make model-mismatch`, offsets |
| Comparator offset in the channel, sigma | tt, 20 seeds | 4.7 mV | | extracted macro | `make model-mismatch`, offsets |
| Comparator decision at 1 mV of settled input | every corner | 1.52 ns (ss_cold) | at most 3 ns (own row) | extracted comparator | CI, fcf_comparator.toml |
| Comparator recovery, a step from either rail to a right 1 mV decision | every corner | 10 ns (ss_hot) | at most 60 ns (own row), the least time that the trim leaves | extracted comparator | CI, fcf_comparator.toml |
| fcf_ctrl setup and hold slack, 5% derate | slow and fast corners | 5.46 and 0.129 ns | at least 0 | routed logic | CI, flow |
| Area of the macro, and of its six leaves | | 39,740 um2, 27,837 um2 (70.0%) | | layout | CI, fcf_channel.toml and the leaf configurations |

The arrival is the midpoint of a 2 ns step, measured in steps of 25, 15, 10, 7, 5, 3 and 1 ns before window 2 opens. The last lead that still gives an error under 1 mV is quoted, so the true limit lies between it and the next later step. At 20 uA the cascode's input time constant is longest, which sets this margin. The frame benches bring the step 14 ns before window 2. During an overload the output stops near ground, and the reset that follows restores the next frame.

The extracted macro settles in 18.7 ns against the schematic's 18.0 ns at the worst corner, and layout lowers the worst phase margin from 84.7 to 80.0 deg. The metal5 shield over Cf adds 35 fF to the top plate's net, and the compensation MIM is sized for it on the extraction. The schematic of a drawn leaf carries no wire loads, so it lacks that plate capacitance and is over-compensated: its residual error reaches 7.8 mV at ff_hot, against 2.62 mV at the worst corner for the drawn macro, which the row judges. Cf is sized on the extraction too, so the schematic swings 5% more than the drawn channel at tt.

## Layout of the leaves

Every analog leaf is drawn in Magic from the kit's device generators, by one script a leaf in layout/ with the procedures that they share in layout/lib/draw.tcl (`make layout`). Each leaf has a configuration of its own in signoff/, which checks it with Magic's and KLayout's DRC and with netgen's LVS and runs one row on that leaf alone from its extraction. The picture shows the leaves at one scale (`make layout-plot`).

![Drawn leaves at one scale](leaves_layout.png)

| Leaf | Size | Area | Matching and placement |
|---|---|---|---|
| fcf_core | 129 x 64 um | 8,191 um2 | Input pair and folding mirror common-centroid (A B B A) with dummies, fold sources in runs of A A B B B B A A, flip gates mirrored about Cf, the summing node a short trunk on the far side of Cf. A metal5 plate on `vss` shields Cf, the compensation MIM and the `sum` trunk, and fill is blocked on metal3 to metal5 over them |
| fcf_sink | 118 x 119 um | 14,051 um2 | Coarse and fine unit resistors in one array each with the bits interleaved about the array's centre, the replica's units among the coarse units and a dummy unit at each end. Each 264 um fine unit is four 66 um segments. Cascodes in one row at 1 uA per um. `vsss` reaches only the resistor ends and the filter capacitor |
| fcf_comparator | 32 x 51 um | 1,632 um2 | Preamplifier pair in 2 um fingers and its load resistors (A B B A B A A B) common-centroid with dummies, StrongARM mirrored about one axis, latch outputs on neighbouring tracks between vdd shields |
| fcf_bias | 93 x 31 um | 2,847 um2 | nfet mirror in 4 um units centred on the cascode feed, pfet mirror in runs of A B B A A B B A A B, the input cascode in two halves round a centre dummy, dummies at the ends of each row |
| fcf_flip_drive | 39 x 19 um | 716 um2 | Reset drivers first, then one phase generator a pair in the core's pin order, every output on metal3 to the bottom edge, so the two lines of each complementary pair have the same length (4.3 to 6.9 fF each) |
| fcf_cascode | 20 x 20 um | 400 um2 | 24 fingers of 3.5 um in an n-well tapped to `in` and just large enough for them, under the 20 um bump pad on metal5, inside a substrate guard ring strapped to `vss` on every side. The contacts cover the middle fifth of each stripe and the first metal of `in` and `isig` opposite ends, so the two couple by 3.9 fF |
| All leaves | | 27,837 um2 | |

The areas come from the six leaf configurations in the CI run of 20 Dec 2026. Each leaf's pins face the neighbour that it will meet in the macro:

| Leaf | Edge | Pins |
|---|---|---|
| fcf_core | bottom, metal3 | `vref` (x = 7.2 um), `inn` (105.2), `sum` (106.0), `isig` (112.2), `vdump` (119.7). `inn` and `sum` lie between `vss` guard lines, so the macro joins them with a strap under 5 um |
| fcf_core | left | `out` (y = 31.8 um, metal4), `ib` (y = 54.5 um, metal2) |
| fcf_core | top, metal3 | `rstn`, `rstp` (x = 69.9, 70.7 um), then `phu`, `phu_b`, `phf`, `phf_b`, `phs`, `phs_b`, `phd`, `phd_b` from 121.0 to 126.6 um in 0.8 um steps |
| fcf_flip_drive | bottom, metal3 | The same ten outputs in the same order |
| fcf_flip_drive | top, metal3 | `rst`, `flip`, `swin` |
| fcf_sink | top, metal3 | `ib_sink`, `bias_fast`, c3 to c0, f3 to f0, `isig` (x = 50.3 um), `vsss` |
| fcf_cascode | pad | `in` on the 20 um metal5 pad over the cascode |
| fcf_cascode | metal2 | `isig` at the top, `vcasc` at the left, `vss` at the bottom |
| fcf_bias | left, metal2 | `ibias`, `ib_ota`, `ib_sink` |

## Macro

fcf_channel is delivered as one hard macro: a GDS cell and its LEF abstract, which `make layout` writes to build/layout/fcf_channel.gds and build/layout/fcf_channel.lef after the leaves. The script layout/fcf_channel.tcl reads the six leaves' GDS, places them and draws every wire between them segment by segment. It stops without writing a GDS if Magic reports a cell that already existed, so two leaves can never exchange devices. signoff/fcf_channel.toml checks the macro flat with Magic's and KLayout's DRC, matches it against netlist/fcf_channel.spice with the leaves' schematics, checks the LEF, and runs the macro's own row. Every channel bench of signoff/fcf.toml simulates the macro's extraction, so the wires between the leaves are in every channel figure.

The outline is 199.3 x 199.4 um (39,740 um2). The leaves take 27,837 um2 of it, which is 70.0%. The left side carries only `out` and the ends of the supply straps, so the digitizer can be placed against it.

![Channel macro with its leaves outlined](channel_layout.png)

| Leaf | Placed | Outline in the macro (um) |
|---|---|---|
| fcf_core | as drawn | (36.8, 128.2) to (165.4, 191.9) |
| fcf_sink | mirrored left to right, below the core with its `isig` pin under the core's | (81.0, 0) to (198.9, 119.2) |
| fcf_comparator | rotated 180 degrees, left of the core | (1.7, 109.0) to (33.6, 160.2) |
| fcf_bias | rotated 90 degrees clockwise, left of the sink | (35.8, 26.3) to (66.4, 119.2) |
| fcf_cascode | rotated 180 degrees, right of the core | (166.0, 128.2) to (186.0, 148.2) |
| fcf_flip_drive | rotated 90 degrees clockwise, right of the core's phase pins | (173.5, 158.0) to (192.1, 196.5) |

### Pins

Every pin but `in` is a square at the macro's edge, 0.4 um on metal2 to metal4 and 1.6 x 2 um on metal5. Positions run from the macro's lower left corner.

| Pin | Side | Position (um) | Metal |
|---|---|---|---|
| `in` | top face | the 20 um bump pad centred at (176.0, 138.2) | metal5 |
| `ibias`, `vref`, `vdump`, `vcasc` | bottom | x = 67.8, 68.5, 69.2, 69.9 | metal3 |
| `bias_fast` | right | y = 120.4 | metal2 |
| `c3`, `c2`, `c1`, `c0` | right | y = 121.0, 121.6, 122.2, 122.8 | metal2 |
| `f3`, `f2`, `f1`, `f0` | right | y = 123.4, 124.0, 124.6, 125.2 | metal2 |
| `swin`, `flip`, `rst` | right | y = 175.3, 192.2, 193.5 | metal2 |
| `strobe`, `dec` | right | y = 198.6, 199.2 | metal2 |
| `out` | left | y = 162.0 | metal4 |
| `vsss` | left | y = 120.3, a strap from edge to edge | metal5 |
| `vss` | left | y = 124.7, a strap from edge to edge, joined inside to a second strap at y = 194.8 | metal5 |
| `vdd` | left | y = 191.0, a strap from edge to edge, joined inside to a second strap at y = 109.3 | metal5 |

### Layers

The macro uses every layer from the wells to metal5, and the kit's MIM between metal3 and metal4 for Cf, the compensation capacitor and the OTA's Miller capacitor. Its LEF obstructs each layer from li1 to metal5 over the area that the macro uses on it, with the pins cut out, so the chip must route no wire across the macro. A metal5 plate on `vss` shields Cf, the compensation MIM and the summing node's trunk, and fill is blocked on metal3 to metal5 over them. No supply strap crosses the shield or the bump pad.

The plan's limits on the wires between the leaves are met as drawn:

| Net | Drawn | Limit | Extracted, whole net |
|---|---|---|---|
| `isig` | one metal3 trunk of 9.6 um from the sink's pin to the core's and a 21.7 um metal2 branch to the cascode, crossing only `vdump`, `vcasc` and `ib_sink` | at most 60 um, crossing no phase line, `strobe` or `dec` | 33.0 fF |
| `inn` to `sum` | 0.8 um, with the core's `vss` guard lines carried round it | at most 5 um, `vss` on both sides | 38.8 fF on `sum` |
| `out` | 28.3 um on metal4 to the comparator, 36.8 um to the left edge | at most 40 um to the comparator | 121 fF |
| Phase lines | 33.8, 37.6, 42.7 and 46.5 um for the pairs of phu, phf, phs and phd, 78.2 um for `rstn` and `rstp`, each pair of one length | each complementary pair of one length | 22 to 42 fF a line |
| `in` | the pad and its via stack | | 22.8 fF |

The extracted figures come from `signoff extract signoff/fcf_channel.toml fcf_channel` on the design as committed. The macro adds about 1.2 fF to `in`, 3.3 fF to `isig`, 4 fF to `out`, and 6 to 13 fF to each phase line, against the leaves' own extractions. The two lines of each phase pair differ by up to 10 fF inside fcf_core, which drives them from separate gates.

### What the chip provides

- A passivation opening and the sensor's bump over the 20 um pad of `in`.
- A connection of each metal5 strap at the end of a row of macros. Macros placed side by side join their straps, because each strap runs from edge to edge at the same height. `vsss` must stay apart from `vss` up to the chip's pad, so that the sensor current stays out of `vss`.
- The references and the bias current at the bottom edge, the logic at the right edge, and the digitizer at the left edge, where `out` drives 0.5 pF.

## Curves

![Transfer and INL at typical](transfer_tt.png)

Settled output and endpoint INL at tt, from the inl bench on the schematic and on the extracted macro (`make datasheet-plots`). Cf is sized on the extraction, whose coupling from `out` and the top plate to the summing node adds to the MIM, so the schematic swings about 5% more for the same charge.

![Settling at typical](settling_tt.png)

Distance from the final value after window 2 closes and after the reset of a full-scale frame, at tt, from the step bench on the schematic and on the extracted macro (`make datasheet-plots`). The dashed line is the 1 mV band.

![Trim residual over a mismatch population](trim_residual_histogram.png)

Residual after trim for 1,000 mismatch draws of the sink's bit currents and the comparator's offset, with sensor currents from 20 to 110 uA, each trimmed by fcf_ctrl in the logic bench's harness around the model at tt (`make trim-population`). The search ends on the last code whose sink is still too small, so the residual lies mostly between zero and one fine step. The comparator's offset takes a few draws about 0.1 uA below zero.

![Trim and frames at typical](frame_tt.png)

The frame bench at the typical corner (the extracted macro, `make frame`): the trim search, a frame without signal, a full-scale frame, and a full-scale frame whose settle and reset phases are held for 400 ns.
