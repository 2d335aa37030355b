# Design failures

Each entry is a failure met while the design and its benches were built, with its cause and the fix. Figures are from block benches at the typical corner unless stated.

## OTA and bias

| Failure | Cause | Fix |
|---|---|---|
| pfet mirrors at L = 0.5 delivered 17% less than designed | Outputs at 0.45 V Vds against 1.14 V on the diode | pfet mirror family at L = 1, widths set by simulation |
| First pfet cascode bias left vbp_cascode at 0.12 V, its nfet sink in triode | Diode of 1/2 too weak | Wider, shorter pfet cascodes (60/0.3) and a 1/1.5 diode |
| Bottom nfets of the wide-swing mirror at 0.13 V Vds against 0.16 V Vdsat | Bias diode too short | Bias diode of 1/6, about 0.1 V of margin |
| Mirror ratios 10 to 20% off | Bias units had narrower fingers than the devices they fed (narrow-width effect) | One finger width for each mirror family |
| A fast 0.8 pC step overshot by 320 mV and took 23 to 26 ns to settle | The 200 uA output load could not follow the Miller slew, so the driver gate fell to 0.16 V and recovered late | Tail cut to 80 uA, output stage raised to 240 uA. Overshoot at most 21 mV, settling at most 17 ns |
| ib_sink had about 3% sigma of mismatch | Small nfets and pfets near weak inversion | 8/8 nfet mirror and 100/3 pfet mirror, about 0.9% sigma |
| Slew read 92 V/us at ss | Fixed thresholds, while Cf is 12% larger there | Thresholds from the measured levels and a shorter injection |

## Flip network

| Failure | Cause | Fix |
|---|---|---|
| The residual row read 7.3 mV at ff_cold (+3 uA) and 4.3 mV (-3 uA), against 6 mV | Two parts. The part that follows the residual's sign (5.8 mV) is the top plate's parasitic, about 27 fF, whose charge joins `sum` at the flip. The part that keeps its sign (1.5 mV) is the channel charge of the top plate gates' 4 um nfets, which are near cut-off with the plate at 1.3 V | 1 um nfets on the top plate gates (even part 0.5 mV at ff_cold), and a MIM from `out` to `sum` of half the parasitic, which returns the same charge at the flip. `residual` prints both parts (`odd_mv`, `even_mv`); at most 1.7 mV at every corner on the schematic |
| The compensation capacitor was first tried at 3.5 and 4 um square | Over-compensation, the odd part turned to -3.3 and -5.7 mV at ff_cold | 2.7 um square, about 17 fF (odd part -0.04 mV at ff_cold, -1.6 mV at ss_hot) |
| On the extracted core the 2.7 um compensation capacitor over-compensated, with the odd part at -0.9 to -2.2 mV over the corners | The extraction's capacitances on the top plate differ from the schematic's estimated wire loads | 2.45 um square, about 14 fF, in the schematic and the layout. Odd part -0.04 to -1.6 mV, residual at most 1.96 mV on the extracted core |
| The reset phase settled in 34.3 ns of 40 at ss_cold, after a 78 mV overshoot | The 5 um reset pfet, 3.2 kohm with Cf, left a 3.6 ns tail | 10 um pfet in two fingers and a 4 um nfet, 15.8 ns at ss_cold on the schematic |
| Two flip gates in series measured 2.8 kohm at ss, 1.71 V, -20 C with 12 um pfets, over the 2.6 kohm budget | Near 1.15 V only the pfet conducts, and its body sits at vdd. The plan's 11 kohm um held at tt, not at ss_cold | 16 um pfets in two fingers, the shared drain on the Cf side. 2.1 kohm at ss_cold (``flip_switch`` bench) |
| The reset gate drawn with a 0.8 um nfet and a 2 um pfet (a planted fault) failed extraction, with rstn and rstp shorted | The layout script's gate straps of the reset gate assume the drawn 4 um nfet, and overlap on a narrower one | The planted settle fault narrows only the pfet, and that core extracts. Other reset gate sizes were not tried |

## Sink and cascode

| Failure | Cause | Fix |
|---|---|---|
| Fine bit 3 ran 18% high at ss_cold | With nf > 1 ngspice picks the model bin from the total width but evaluates the finger width, and 2 x 2.4 um fell in another bin | One-finger cascodes, and nf > 1 only where both widths share a bin |
| The cascode put 134 fF on isig (197 fF at ff_hot) | The sensor's 1 pF seen through a gm ro of about 8.5 at L = 0.15 | L = 0.18 and W = 96 um, 70 fF (98 fF at ff_hot) |
| The input time constant is 2.9 to 3.95 ns at 20 uA against the plan's 2.5 ns | A pfet of the kit reaches at most about 17.5 gm/Id at 20 uA, so 1 pF alone gives 2.9 ns | None yet. The signal step comes in the flattop, 25 ns (seven time constants) before window 2 opens, so the frame rows do not see it |
| After a 1 us supply ramp with the logic's reset released 0.24 us later, the trim ended at coarse 1111 and fine 1111 | The sink's cascode line is filtered by 1.07 Mohm and 10 pF, and was at 0.46 V of its 1.3 V at 2.7 us | A bypass switch across the filter, held on by `bias_fast` while the logic is in reset |
| With the bypass and the reset released 2 us after the ramp, the line was still 12 mV (tt) to 19 mV (ss_cold) low, and kept rising after the trim | With the filter bypassed, the line follows the replica's diode node, whose impedance is mostly the replica's 60 kohm of resistors. With 10 pF that is a 0.7 us time constant | The power-up sequence holds `rst_n` low 8 us after the ramp. The `powerup` bench reads the line within 0.11 mV of its final value at the release, at every corner |
| isig capacitance of the sink reached 67 fF at ff_hot | The steering switch runs in triode there | Kept L = 0.3, because L = 0.15 switches put the c0 cascode in triode at ss_cold |
| A point read of the sink current moved by 0.02 to 0.09 uA with the time step | Trapezoidal ringing in the source current | The benches average over 50 ns |

## Drawn leaves

| Failure | Cause | Fix |
|---|---|---|
| The extracted channel swung 0.746 V for 0.8 pC at tt, 6.7% short of 0.800 V | The feedback capacitance is the 22.2 um MIM plus the compensation MIM plus the extracted coupling from `out` and the top plate to `sum`, 1.071 pF at tt | Cf drawn as a 21.37 um square and the compensation MIM as 2.35 um. A first try at 21.3 um gave 0.805 V, inside 1% but off centre |
| The sink's layout put c1's 4 um switch into the cell of c3's 16 um two-finger switch, and LVS found `isig` shorted | The kit's generator names a cell by a short hash of its parameters, and the two hashes collided, so the second device reused the first one's cell | Every generated device is renamed to a cell of its own as soon as it is made (layout/lib/draw.tcl) |
| The sink failed DRC at nwell.2a, poly.2, m1.2, LU.2 and difftap.3 on its first drawings | Well edge below the pfets' own wells, facing gate pads 0.2 um apart, vias on L = 0.3 gate pads next to the stripes, cascodes over 15 um from a substrate tap, a tap column against the rail's end | Well raised, rows 1.5 um apart, pad vias moved out by 0.25 um, tap columns between the slices, rails from the first column |
| The sink's fine step error rose from 0.007 to 0.013 uA at tt and to 0.026 uA at ff_hot | Each 264 um fine unit is drawn as four 66 um segments, and the three extra contact heads (about 1.2 kohm on 123 kohm) lower the fine step by about 1.2% | Kept, under the 0.05 uA row. Two segments of 132 um would restore most of it with a sink about 60% larger |
| The comparator's preamplifier pair drawn as one four-finger A B B A device read 3.2 mV of offset without mismatch, and 1 mV decisions came out wrong | One side got both outer drain stripes, so amp_n carried twice amp_p's drain junction | Two mirrored two-finger devices, each drain an outer stripe of its own |
| The pair in eight 1 um fingers (A A B B B B A A) gave 5.26 mV of offset sigma over 60 seeds | The kit's threshold mismatch grows on narrow fingers, about 28% more on 1 um than on one 4 um device | 2 um fingers, 4.21 mV over 60 seeds on the extraction, against 4.32 mV for the schematic before drawing |
| The comparator's out_n carried 8.13 fF against out_p's 7.75 fF, 1.19 fF of it to q | The latch output tracks ran beside clk and q | vdd shield tracks on both sides of the pair, 9.09 and 9.14 fF |
| The first comparator layout gave 0.8 to 1.3 mV of offset across the corners without mismatch | The load array sat beside the pair, with both outputs at one end and the inp trunk crossing both amp lines | The load array mirrored under the pair, A B B A B A A B |
| Kickback on the comparator's inn rose from 0.38 to 0.80 mV at tt | The 0.38 mV leaned on estimated 3 fF loads on amp_p and amp_n, and about 0.7 fF of wiring now couples the amp nodes to inn | Kept. Kickback has no row, and the offset bench, which includes it, did not move |
| The flip drivers' non-overlap gap was 0.076 ns at tt and 0.065 ns at ff_cold on the schematic, against the 0.1 ns of the flip_gap row | Each NOR waited for a delayed copy of the other NOR's output, not for the gate line | Each NOR waits for the other phase's gate line through the two small inverters. 0.19 to 0.31 ns on the extraction |
| The cascode's input time constant read 4.002 ns at ss_hot against the cascode_tau row's 4.0 ns | Full-length first metal on the `in` and `isig` stripes coupled them by 16 fF | First metal on the `in` stripes over their lower 30% and on `isig` over their upper 30%, 8 fF, 3.97 ns at ss_hot |
| The bias cell's first LVS failed | The right-hand straps of two split mirror devices were single vias, not joined to the left halves | Each strap runs on to the left half's stripe |

## Leaves made ready for the macro

Cascode sizes were tried on the schematic with the extraction's wire capacitances added, unless a row says extracted.

| Failure | Cause | Fix |
|---|---|---|
| The 96/0.18 cascode in 8 fingers read 4.002 ns at ss_hot with the bump pad and 3 fF of route | The pad and route add about 3.5 ps per fF, and the row had 30 ps of margin | Narrower, shorter fingers (below) |
| 120/0.18, 144/0.18, 160/0.18 and 200/0.18 read 4.08, 4.16, 4.22 and 4.35 ns at ss_hot | At 20 uA the pfet is near weak inversion, so a wider device adds gate capacitance on `in` faster than gm | 84/0.18 in 24 fingers of 3.5 um, 3.91 ns at ss_hot, extracted |
| 96/0.2 read 4.005 ns at ss_hot, and `in` reached 1.835 V at ss_cold and 126 uA | A longer gate raises the source voltage above the 1.8 V that `in` may reach | Length kept at 0.18 um |
| 96/0.15 and 72/0.15 met the time constant, but added 108 and 104 fF to `isig` at ss_hot and over 200 fF at ff_hot | Minimum length halves the cascode's gm ro, so more of the sensor's capacitance shows at `isig` | Length kept at 0.18 um |
| 60/0.18 to 72/0.18 met the time constant but put `in` at 1.808 to 1.820 V at ss_cold and 126 uA | Too narrow a device needs too much gate overdrive at the top of the current range | Widened to 84 um |
| 90/0.185 failed LVS, 0.185 against 0.19 um | The kit's pfet generator rounds the length to 0.19 um | Length kept at 0.18 um |
| 78/0.18 in 26 fingers met the time constant (3.900 ns at ss_hot, extracted) but added 103.5 fF to `isig` at ff_hot | Fewer fingers of the same width, with longer stripes, coupled `isig` to `in` more | 84/0.18 in 24 fingers |
| The cascode's short contacts shorted `in` to `isig`, which LVS caught | The straps were placed from the shortened contacts' extent | Straps placed from the full stripe length |
| The cascode's first via stack to the pad failed metal3 area and via3 enclosure in both DRC decks | The landings were bare vias | The shared `lift` procedure, with its metal3 landing |
| The core's shield via stacks failed metal3 area and via3 enclosure in both DRC decks | Bare via landings | A metal3 patch on each stack |
| `fillblock` painted in the core script wrote nothing to the GDS | The kit locks that layer | `tech unlock fillblock` before painting |
| `fillblock` over the whole shield gave 19 metal1 spacing and 144 via1 enclosure errors in Magic, none in KLayout | Magic's rules read the generic fill block back as wide metal1 and metal2 | Fill blocked on metal3 to metal5 alone, which covers the layers that couple to the plates |
| `obsm3` to `obsm5` painted in the core cell erased the metal3 and metal4 beneath them | Magic treats them as paint on the metal planes | Drawn in a child cell of their own |
| The first retune of the core (Cf 21.18 um, compensation MIM 3.70 um) read a transfer of 0.80878 V at tt, over the 0.808 V row | The shield also takes about 5 fF of the extracted coupling between Cf's plates, so Cf had to shrink less than the compensation MIM grew | Cf 21.30 um, 0.80078 V |
| Flipping the sink upside down in its script moved the paint but not the subcells drawn in the same session, and LVS found 413 nets | `select area` does not take the subcells just placed | Every instance added to the selection by name |
| fcf_flip_drive's outputs in the core's order shorted phu to phu_b and phs to phs_b | The new order needs seven routing tracks, and the channel had room for four | The channel height follows the track count, 0.6 um a track beyond four |
| The bias mirror's copies first drawn at the schematic's instance widths read other vdsat values than the drawn fingers | The kit's model bin follows an instance's total width | One-finger copies |
| fcf_bias's output cascode had -25 mV above saturation at ss_hot and 16 mV at ss_cold, with the sink's replica on its pin | The replica holds `ib_sink` 0.22 to 0.23 V below vdd at the slow corners, and two stacked pfets need about 0.21 V before any margin. Mirror and cascode pfets up to 800 um wide gave at most 54 mV on the schematic | The output pfet drives the pin alone, and a weaker cascode bias (1/1) sets the input device's drain near the pin's level. At least 82 mV on the extraction, and the copy within 3% of 10 uA |
| Dropping the output cascode with the old cascode bias left the input device 27 to 46 mV above saturation and the copy 5.6% high at ff_cold | The input device sat 0.12 V from its source while the output sat 0.2 to 0.6 V | The cascode bias pfet weakened from 2/1 to 1/1 |
| The sample edge came 39.57 ns after `phs` fell at tt, 0.07 ns inside the row's 39.5 ns, and less at ss_cold | `sample` came from the logic's bridge without the kit buffer that delays `swin` on its way to the core | `sample` reaches the ADC through a kit buffer, as the control pins do. 39.63 ns at ss_cold |
| The frame bench's sample measures printed `failed` after their figures | A `.meas` on the netlist runs twice in a run from a control block, and the second pass failed | The measures are in the control block |
| The bias bench read the cascode bias pfet's margin from a 2/1 copy after the cell's device became 1/1 | The copies are written by hand beside the cell, and this one was not resized with it | Copy resized to 1/1. The smallest margin stays 81.9 mV, because that device has about 0.9 V of margin |
| The channel decks took twice their wall-clock time in CPU time | They did not set `num_threads=1`, so ngspice loaded the devices on every core without running faster | Every deck sets one thread |

## Channel macro

| Failure | Cause | Fix |
|---|---|---|
| LVS split `out` from the core in the first macro | The loop that draws the phase lines reused the variable that held `out`'s height, so the `out` route landed 6 um off the pin | The variable renamed |
| Magic's DRC found metal3 area and via3 enclosure errors at the supply stacks | Via3 landings of 0.37 um | 0.6 um metal3 landings |
| Metal1 spacing errors at the comparator's supply stacks | The stacks sat beside a branch of the leaf's rail | Stacks on straight, clear stretches of each rail |
| A metal3 notch between the comparator's `inp` pin and the via above it | The riser was narrower than the pin | A 0.4 um riser |
| Metal3 spacing between the bias block's `vss` stack and the drop of `dec` | Both on one track | The stack moved down the rail |
| The macro's input time constant read 5 ps low at ss_hot | It was timed from the end of the current step's 10 ps edge | Timed from the middle of the edge |
| channel_input_tau was 4.007 ns at ss_hot and 4.004 ns at ff_hot, against 4.0 ns, in reset with the input on `vdump` | The cascode's input impedance is 1/gm plus the load at `isig` over gm ro, and the dump gate (pfet 2/0.15, nfet 0.65/0.15, barely on at 1.15 V at the slow and hot corners) was many kilohms | A dump gate of its own in fcf_core, pfet 4/0.15 in two fingers. 3.911 ns at ss_hot |
| The dump gate's nfet in two fingers shorted `vdump` to `phd` | The generator puts the second finger's gate contact at the bottom, and the loop joining the gates crossed the `vdump` drop | The nfet stays one finger, at its former size, because the pfet alone sets the slow corner |
| A 1.3 um dump nfet in one finger left one of its `vdump` terminals open | Its diffusion ended above the `vdump` strap | A metal1 drop below the diffusion, as the sum gate has. Not kept, see above |
| fcf_channel listed in fcf.toml with no layout pulled every leaf's schematic into the channel benches | The command takes the schematics below a cell that is simulated from its schematic | fcf_channel is listed with its layout, so its extraction holds every leaf |

## CI time

| Failure | Cause | Fix |
|---|---|---|
| The trim deck took 188 s a run with eight at a time, 45 runs a CI run | A 1 us dump sampled at 0.5 ns, a pulse-source clock whose edges cut the time step every 5 ns, the default sparse solver | A digital clock, KLU, a 3 ns step limit, the dump stopped in the first frame's reset and averaged over 200 ns, and ngspice's analog trtol. 24 to 35 s a run with four at a time, every code and residual within 1 nA |
| The final CI run took 97.7 CPU minutes against the 70 aimed at, after the cuts above | The channel benches simulate about 520 transistors each, because the extraction keeps every finger apart, and this machine's speed moved by a third within the afternoon (71.8, 84.6 and 94.3 CPU minutes for the same work in three earlier runs) | Not met. A 3 ns step limit in inl and residual moved INL by 0.01% at ss_cold for no time that the machine's own spread did not hide, and was not kept |
| ngspice's trtol of 7 in every channel deck moved the full-scale output of the frame bench by 0.45 mV and its sample edge by 26 ps | XSPICE lowers trtol to 1 wherever a code model is present, for a reason that holds in a bench that measures edges and settled outputs | trtol of 7 in trim and powerup alone, whose rows are residual currents |
| A 0.5 ns step limit in the comparator bench moved its decision delay at ss_cold from 1.50 to 1.67 ns and its offset by 0.4 mV | The 1 mV decisions resolve in tens of picoseconds | The comparator bench keeps its 50 ps step |
| `.option bypass=1` in the trim deck gave a residual of 16 uA | Devices skipped between iterations did not follow the search | Not used |
| `make crossed` stopped at its start, and would have read missing layouts later, while `make model-parameters` ran beside it | model-parameters, datasheet-plots and datasheet-margins depended on `make layout`, which empties build/layout before it redraws | They depend on `make leaves`, which redraws only what is missing or stale |
| `make crossed` would have taken about two hours | 150 runs one at a time | One `signoff sim` a corner with four runs at once, about 20 minutes |

## Comparator and logic

| Failure | Cause | Fix |
|---|---|---|
| A plain StrongARM showed 16 mV of offset in the channel | About 10 fC of kickback per strobe moved inn (behind 1 kohm and 0.5 pF) by 12 mV but VREF (10 pF) by under 1 mV. A clock-driven dummy left 2 to 6 mV | A static resistor-loaded preamplifier in front, kickback now 0.4 mV |
| About 2.8 mV of hysteresis | The NAND latch loaded the StrongARM outputs by a state-dependent amount | Two inverters on each side before the latch |
| vlnggen wrote a library named .so and exited 0 when Verilator failed | It names the library after the first source ending in .v | ``rtl/build.mk`` moves the file and fails when it is missing |
| A d_cosim library that fails to load leaves every output at 0 and the run exits 0 | ngspice only prints a message | Every bench that uses the logic measures what the logic must do, so such a run fails its measures |
| At ff_hot_rc_high the comparator bench decided its 1 mV inputs only at the third strobe (40.6 ns) | The bench's 1 mV inputs came 8 ns after a 100 mV input, and the preamplifier recovers with a time constant of about 1.6 ns when its load resistors are high. The bench mixed the decision delay with the recovery | The delay is measured after a settled input, and the comparator_recovery bench times the recovery from either rail against the 60 ns that the trim leaves |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The noise analysis stopped at its operating point, and later found no plot ``noise1`` | The integrator with a 10 Mohm DC path is stiff for the operating point, and plot numbers depend on earlier analyses | A nodeset at 1.15 V on out, sum and inn, and ``setplot previous`` after the analysis |
| Code readout in the trim bench failed with "ambiguous output redirect" | ``>`` in a control-language ``let`` is an output redirect | ``gt`` in its place |
| Vectors of the first operating point were gone after the second | A new analysis makes a new current plot | Each figure is printed right after its own analysis |
| The model's core ramp read Cf as 1.59 pF at tt | The control PWLs had ``r=0``, so they repeated from their last point and the window opened 30 ns late | No repeat on sources that run once |
| The model's core ramp then read Cf as 1.90 pF at ss_cold, and the fit moved the window by 29 ns to make up for it | A 100 ns unflipped ramp does not integrate at I / Cf: the output falls fast for 30 ns, pauses, and then falls at about 85% of the rate, so no interval gives Cf | Window 2 is read from the charge that VDUMP does not receive in a frame, and Cf from the swing that this charge makes. Cf is 1.071 pF at tt and 1.198 pF at ss_cold |
| Block benches run from the project's folder stopped on "Vsat at current temperature is not positive" for the OTA's two-finger pfets | The kit's binned library, which the standalone decks load, fails its parameter check in bin 13 of the pfet (the OTA's 6/1 two-finger reference). The signoff header loads the continuous models | Every bench is run through ``signoff sim``. The cause in the binned library was not followed up |
