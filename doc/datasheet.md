# alpen-flip datasheet

## Design

alpen-flip reads one pixel of a DEPFET-type sensor. The sensor's drain current enters through a common-gate pfet cascode (`in` to `isig`). A resistor DAC sinks the sensor's bias current from `isig`, and what is left is integrated by a flip capacitor filter: one OTA with Cf = 1 pF (cap_mim_m3_1, 22.2 um square) in feedback. The filter integrates the baseline for 50 ns, flips Cf during a 30 ns flattop, and integrates baseline plus signal for another 50 ns, so that the baseline cancels. The settled output is

    out = VREF - Q / Cf

where Q is the signal current integrated over the second window. The output rests at VREF = 1.15 V and reaches 0.35 V for 0.8 pC. A StrongARM comparator senses the sign of the residual against VREF, and a binary search in the control logic sets the DAC codes.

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
4. Release `rst_n`. `bias_fast` falls on the next clock edge, and the trim or the frames start.

A reset of the logic later on needs no wait, because the line stays charged. The `powerup` bench runs this sequence at every corner with a 1 us ramp. In the CI run of 19 Dec 2026 (extracted core, other blocks on their schematics) the line is within 0.11 mV of its final value at the release (`line_error_mv`), and the trim that follows meets the residual limit (see the README).

## Trim procedure

The sink must match the sensor's bias current of each pixel to within 1 uA. You run the trim on the tester with the sensor biased and no signal:

1. Bias the sensor and hold it dark.
2. Hold `trim` high and release `rst_n`, at least 8 us after power-up.
3. Wait for `done`, 104 cycles (1.04 us) after the first clock edge with `rst_n` high.
4. Read `coarse` and `fine` from fcf_ctrl and store them for the pixel. Frames run with these codes from then on.

Each trim step resets Cf, integrates the residual for one unflipped window and strobes the comparator in the second of two hold cycles. A bit stays set while `dec` is 1 (the sink is still too small). The coarse bits use 4-cycle windows with the fine code held at 0001, so that a large residual cannot lift the summing node far above vdd. The fine bits use 10-cycle windows for a small offset error.

## Layout

fcf_core is drawn in Magic from the kit's device generators by layout/fcf_core.tcl (`make layout`). It measures 128 x 61.5 um (7,951 um2, from `signoff run signoff/fcf_core.toml` in the CI run of 19 Dec 2026). Every channel bench simulates it from its extraction, capacitance only, while the other blocks are simulated on their schematics.

![fcf_core layout](fcf_core_layout.png)

The OTA sits on the left, with its pfet load and fold sources along the top and the input pair and folding mirror below, both common-centroid with dummies. The Miller capacitor is in the middle. Cf is on the right, with its top plate gates above it, its bottom plate gates below it, and the reset gate on its `out` side. The summing node is a short trunk on the far side of Cf, next to the compensation capacitor and the input steering gates. Every port is a labelled pin on metal, and the phase lines enter along the right edge.

## Curves

![Trim and frames at typical](frame_tt.png)

The plot shows the frame bench at the typical corner (schematic, `make frame`): the trim search, a frame without signal, a full-scale frame, and a full-scale frame whose settle and reset phases are held for 400 ns.
