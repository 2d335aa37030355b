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

## Comparator and logic

| Failure | Cause | Fix |
|---|---|---|
| A plain StrongARM showed 16 mV of offset in the channel | About 10 fC of kickback per strobe moved inn (behind 1 kohm and 0.5 pF) by 12 mV but VREF (10 pF) by under 1 mV. A clock-driven dummy left 2 to 6 mV | A static resistor-loaded preamplifier in front, kickback now 0.4 mV |
| About 2.8 mV of hysteresis | The NAND latch loaded the StrongARM outputs by a state-dependent amount | Two inverters on each side before the latch |
| vlnggen wrote a library named .so and exited 0 when Verilator failed | It names the library after the first source ending in .v | ``rtl/build.mk`` moves the file and fails when it is missing |
| A d_cosim library that fails to load leaves every output at 0 and the run exits 0 | ngspice only prints a message | Every bench that uses the logic measures what the logic must do, so such a run fails its measures |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The noise analysis stopped at its operating point, and later found no plot ``noise1`` | The integrator with a 10 Mohm DC path is stiff for the operating point, and plot numbers depend on earlier analyses | A nodeset at 1.15 V on out, sum and inn, and ``setplot previous`` after the analysis |
| Code readout in the trim bench failed with "ambiguous output redirect" | ``>`` in a control-language ``let`` is an output redirect | ``gt`` in its place |
| Vectors of the first operating point were gone after the second | A new analysis makes a new current plot | Each figure is printed right after its own analysis |
| The model's core ramp read Cf as 1.59 pF at tt | The control PWLs had ``r=0``, so they repeated from their last point and the window opened 30 ns late | No repeat on sources that run once |
| The model's core ramp then read Cf as 1.90 pF at ss_cold, and the fit moved the window by 29 ns to make up for it | A 100 ns unflipped ramp does not integrate at I / Cf: the output falls fast for 30 ns, pauses, and then falls at about 85% of the rate, so no interval gives Cf | Window 2 is read from the charge that VDUMP does not receive in a frame, and Cf from the swing that this charge makes. Cf is 1.071 pF at tt and 1.198 pF at ss_cold |
| Block benches run from the project's folder stopped on "Vsat at current temperature is not positive" for the OTA's two-finger pfets | The kit's binned library, which the standalone decks load, fails its parameter check in bin 13 of the pfet (the OTA's 6/1 two-finger reference). The signoff header loads the continuous models | Every bench is run through ``signoff sim``. The cause in the binned library was not followed up |
