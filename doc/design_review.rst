Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan.
They worked concrete cases through it and reported the faults below, each with the case that fails.
A second reading of the plan added the last two rows. Each fix is in the design, and each row names the
bench or run that now covers it. Rows 17 to 21 came from the review of the model, the logic bench and the
planted faults, rows 22 and 23 from the review of the drawn core, rows 24 to 34 from the review of the
drawn leaves before they are assembled into one macro, and row 35 from a pass of the crossed corners with
every leaf drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The step and frame benches took the final value inside the 40 ns phase that they timed, so a
       reset with a 10 ns time constant, still 14.7 mV off at 40 ns, passed
     - High
     - Both benches hold one settle phase and one reset phase for 400 ns and take the final value at
       the end of the hold. The reset switch is sized for R Cf under 5 ns
     - ``step`` bench (held phases from its own sources) and ``frame`` bench (held by stopping the
       bench clock). The planted fault ``fault_circuit_settle`` (reset pfet at a fifth of its width)
       fails ``settle``
   * - 2
     - The residual was read at the end of window 2, where the OTA still trails the ramp by 4 to
       9 mV, adding to the top-plate error
     - High
     - The figure is the settled output at ``sample``. The value at the window's edge is printed
       beside it
     - ``residual`` bench, figures ``error_mv`` and ``edge_error_mv``
   * - 3
     - A folded-cascode output needs two saturated nfets under ``out``, but full scale ends at
       0.243 V at ff, so the gain falls to about 40 dB and INL reaches 8 mV at ff_hot
     - High
     - fcf_ota is a folded-cascode stage followed by a common-source output stage with Miller
       compensation
     - ``inl`` bench at every corner, and ``ota_gain`` (open-loop gain over 0.2 to 1.35 V) run by
       ``make ota-gain`` at ff_hot and ss_cold
   * - 4
     - The flip gates' resistance was in no budget. Two 3 um gates at ss_cold put a pole at
       148 MHz and leave about 41 degrees of margin
     - High
     - Flip gates of 16 um pfet and 4 um nfet, 2.1 kohm for two in series at ss_cold. Reset switch
       of 3.2 kohm
     - ``flip_switch`` bench (switch resistances), ``loop`` bench at every corner with the margin
       in reset printed as ``pm_reset_deg``
   * - 5
     - A 100 ns coarse window at 110 uA lifts ``sum``, ``isig`` and ``in`` to vdd + 0.5 V, where
       pfet junctions conduct into the vdd well
     - Medium
     - Coarse steps use 4-cycle windows with the fine code held at 0001
     - ``trim`` bench at 110 uA prints ``sum_peak_v``
   * - 6
     - The MIM corners were taken as -11% and +11.5%. With the edge term a 22.2 um square is
       0.882 pF at ff and 1.124 pF at ss
     - Medium
     - Range, settling and residual budgets are redone at 0.882 and 1.124 pF
     - ``inl``, ``step`` and ``residual`` benches at ff_hot and ss_cold
   * - 7
     - In the integrating configuration ``sum`` has no DC path, so the loop bench's operating point
       rests on leakage and the output sits at a rail
     - Medium
     - The loop bench composes the blocks itself, holds swin low, and adds 10 Gohm from ``out`` to
       ``sum``
     - ``loop`` bench prints ``out_op_v``
   * - 8
     - The model left out the charge that ``isig`` takes to VDUMP when window 2 closes, 3.0 mV of
       full-scale output at ss_hot
     - Medium
     - The model's core frames drive ``isig`` loaded with the capacitance that the sink and the
       cascode show there, and window 2's length is read from the charge that VDUMP did not
       receive, so the charge lost at the window's edges is part of the fitted window
     - ``model`` bench at every corner (``error_mv``)
   * - 9
     - The plan's CI time counted about 100 CPU minutes where every run adds up to 150 to 160
     - Medium
     - Every run has a budget, and faults are aimed at short benches
     - Run times in the README, from the CI log
   * - 10
     - If flip fell on the edge where rst rose, a charged Cf would flip before it was shorted and
       drive ``out`` towards 2 V
     - Medium
     - flip falls one cycle after rst rises
     - ``cosim_smoke`` prints ``unflip_after_rst_ns``; the ``frame`` bench waveform shows the
       reset edge; the ``logic`` bench checks every output cycle by cycle over a frame
   * - 11
     - Code bits that switched cascode gates between the bias line and ground drew charge from the
       filtered bias line. At 110 uA it drops 18 mV, the sink loses 3.3 uA, and the trim settles
       on a code that is about 2 uA off once the line recovers
     - High
     - Every cascode gate stays on the bias line. A bit steers its branch to ``isig`` or to vdd
     - ``sink_step`` bench and its own row ``sink_code_step`` (current error after a code change),
       and the ``trim`` bench reads the residual after 1 us of dumping
   * - 12
     - The settle phase was exactly the 40 ns allowed, and ``rst`` rose on the edge that ended it,
       so an ADC sampling at the end raced the reset, about 20 mV at 100 V/us
     - Medium
     - One cycle moved from the flattop to the settle phase. The ADC samples on the rising edge of
       ``sample``, 40 ns after window 2 closes, and ``rst`` rises one cycle later
     - ``cosim_smoke`` with its own rows ``sample_edge`` (``sample_after_window2_ns``) and
       ``reset_after_sample`` (``rst_after_sample_ns``)
   * - 13
     - After a 1 us supply ramp, with the logic's reset released 0.24 us later, the trim ended at
       coarse 1111 and fine 1111, because the sink's filtered cascode line was still at 0.46 V of
       its 1.3 V at 2.7 us
     - High
     - A switch across the filter is held on by ``bias_fast`` while the logic is in reset. With
       the filter bypassed the line settles with the replica's 0.7 us time constant, so the
       datasheet's power-up sequence holds ``rst_n`` low for 8 us after the ramp
     - ``powerup`` bench and its own row ``powerup`` at every corner (line error at the release
       printed as ``line_error_mv``); ``cosim_smoke`` prints ``fast_after_release_ns``
   * - 14
     - The residual row read 7.3 mV for +3 uA and 4.3 mV for -3 uA at ff_cold. A part follows the
       residual's sign (top plate parasitic) and a part keeps its sign (switch charge that depends
       on the plate's voltage), and drawing adds top plate capacitance
     - High
     - The top plate gates have 1 um nfets, which no longer reach cut-off near 1.3 V. A 14 fF MIM
       from ``out`` to ``sum`` (half the top plate's parasitic) returns the charge that the
       parasitic brings to ``sum`` at the flip. At most 1.7 mV at every corner on the schematic
     - ``residual`` bench at every corner on the extracted core, with the two parts printed as
       ``odd_mv`` and ``even_mv``
   * - 15
     - The reset phase at ss_cold settled in 34.3 ns of 40, with a 3.6 ns tail from the reset
       switch and Cf, before any layout load
     - Medium
     - Reset pfet of 10 um and nfet of 4 um. 15.8 ns at ss_cold on the schematic
     - ``step`` and ``frame`` benches at every corner on the extracted core
   * - 16
     - Only fcf_core is drawn, so the wiring of the break-before-make drivers and the phase
       lines into the core is not extracted
     - Low
     - The phase generators and gate drivers form their own leaf, fcf_flip_drive, now drawn, and
       the macro draws the phase lines into the core, each complementary pair of one length
     - Every channel bench simulates the extracted macro, phase lines included
   * - 17
     - A row still missed after three attempts could be released as it stands, because nothing
       marks it apart from a row that is merely late
     - Medium
     - Such a row stays in ``signoff/pending`` with its best figure and the attempts in
       doc/failures.md, and only the lock's ``out_of_reach`` mark releases it. No row is in that
       state now
     - ``signoff/pending``, printed by every CI run. The release bars of ``signoff run --release``
       allow nothing open (that run is not part of CI)
   * - 18
     - The model refits its parameters from whatever circuit it is given, so a circuit slip that
       the model describes (a fine unit resistor of the wrong length) moves the model and the
       transistors together, and the ``model`` row still passes
     - High
     - The model's fault is caught by a row that the refit cannot follow: the own row
       ``sink_fine_step`` holds the sink DAC bench's fine step error to 0.05 uA
     - ``fault_circuit_model`` (one fine unit 164 um long in place of 264 um) fails
       ``sink_fine_step`` with 0.109 uA at tt
   * - 19
     - fcf_core is simulated from its extraction, so a fault that patches only its schematic
       leaves every simulated figure unchanged and is never caught
     - High
     - A fault in the core patches cells/fcf_core.spice and layout/fcf_core.tcl together and
       rebuilds the layout (``build = "make layout"``)
     - ``fault_circuit_settle`` and ``fault_layout``
   * - 20
     - A logic bench with its own idea of the channel could pass a trim that the fitted channel
       fails, for example with a different sign of ``dec`` or other window lengths
     - High
     - The logic bench drives ``dec`` from model/channel.py, with the parameters that the
       ``model`` bench fits at tt (model/parameters/tt.json, made by ``make model-parameters``)
       and the mismatch sigmas of the block mismatch runs
     - ``logic`` bench (``failures``), ``fault_logic`` (fine search kept on ``dec`` low) and
       ``make trim-population``
   * - 21
     - ``rst_n`` clears every register asynchronously and its release is not synchronised, so a
       release close to a clock edge can leave the registers in different phases
     - Medium
     - A two-flop reset synchroniser in fcf_ctrl. ``rst_n`` clears it at once, and its release
       reaches the other registers on the second rising edge of ``clk``. The benches that run the
       logic release ``rst_n`` two cycles earlier, so the frames keep their timing
     - ``logic_reset`` releases ``rst_n`` 50 ps and 10 ps before and after a rising edge, on the
       edge, and 2.5 ns either side of it, and fails on an unknown output or on a release that
       reaches the logic in under two edges. The ``flow`` bench takes ``rst_n`` as a false path
       and times the synchronised release for recovery and removal
   * - 22
     - The extracted channel swung 0.746 V for 0.8 pC at tt (``inl`` bench, 1.1544 V at 0 pC and
       0.4081 V at 0.8 pC), 6.7% short of 0.800 V. The feedback capacitance is the MIM plus the
       compensation MIM plus the extracted coupling from ``out`` and the top plate to ``sum``,
       1.071 pF at tt in the model's fit
     - High
     - Cf is drawn as a 21.37 um square and the compensation MIM as a 2.35 um square, in the
       schematic and the layout script together, so that the extracted channel swings 0.800 V at tt
     - Own row ``gain_tt`` on the ``step`` bench's ``swing_v``, 0.792 to 0.808 V at tt. Every
       other row still holds at ff, where the output now reaches 0.25 V
   * - 23
     - fcf_ota's input pair was one 10 um finger a side in its schematic and two 5 um fingers a
       side in the layout (A B B A). LVS merges parallel devices and passed, but the schematic
       simulated another device and drew one mismatch value where two devices are drawn. The
       folding mirror and the fold sources were split in the same way
     - Medium
     - The schematic has one instance for each drawn finger of the input pair and the folding
       mirror, one for each run of the fold sources' A A B B B B A A array, and the four dummies.
       Every other drawn leaf's schematic follows its drawing in the same way
     - LVS of fcf_core in ``signoff run signoff/fcf_core.toml`` now matches 55 devices (38
       before), and each leaf's LVS in its own configuration

   * - 24
     - fcf_cascode's substrate guard ring had no contact to metal1 and the leaf had no ``vss`` port.
       The extraction coupled ``in`` by 14.5 fF to an untied substrate node, and the ring protected
       nothing against latch-up
     - High
     - The ring is strapped to metal1 on all four sides and brought out as the ``vss`` port, tied in
       fcf_channel, in the schematic and in every bench that composes the leaves
     - LVS of fcf_cascode with its ``vss`` port in ``signoff run signoff/fcf_cascode.toml``. The
       extracted netlist has no untied substrate node: ``in`` couples to ``vss`` by 13 fF
   * - 25
     - Nothing was drawn above Cf. 9 fF more on the top plate's net at ff_hot gave a residual error of
       2.3 mV and 30 fF gave 6.4 mV, and a chip's metal5 grid or fill over Cf adds that much
     - High
     - A metal5 shield on ``vss`` over Cf, the compensation MIM and the ``sum`` trunk, with fill
       blocked on metal3 to metal5 over it. It adds 35 fF to the top plate's net, so the compensation
       MIM grew from 2.35 to 3.70 um square and Cf shrank from 21.37 to 21.30 um square, in the
       schematic and the layout script together
     - ``residual`` at every corner and ``gain_tt`` at tt, in the same CI run, with the shield drawn
   * - 26
     - Every generated device cell was named after its instance alone: ``device_mirror`` was a 200/3
       pfet in fcf_bias and a 12/1 nfet in fcf_core, so a macro that reads both leaves keeps the first
       and one leaf carries the other's devices
     - High
     - Each generated device cell carries its leaf's name (``fcf_bias_mirror``). layout/fcf_channel.tcl
       stops without writing a GDS when Magic reports a cell that already existed, and the macro has
       its own make target, which ``make layout`` and the planted faults' build run after the leaves
     - The macro's LVS in ``signoff run signoff/fcf_channel.toml`` in the CI run. The script was also
       run with the cascode's GDS in place of the bias block's: it named the repeated cell and wrote
       no GDS
   * - 27
     - ``inn`` and ``sum`` were at least 100 um apart on the core and joined by an ideal node in
       fcf_channel, and the ``sum`` trunk ran 1.6 um from Cf's flipping bottom plate for 22 um with no
       shield
     - Medium
     - ``inn`` and ``sum`` are pins 0.8 um apart on the core's bottom edge, with ``vss`` guard lines on
       both sides. ``inn`` runs to them on metal2 between ``vss`` lines. The macro joins them with a
       0.8 um strap, and carries the guard lines round it
     - Extraction of fcf_core, ``loop`` and ``phase_margin`` at every corner
   * - 28
     - No run had the bump pad or its route on ``in``. At ss_hot 10 fF more took the cascode's input
       time constant from 3.97 to 4.005 ns, past its 4.0 ns row
     - Medium
     - The 20 um bump pad on metal5 is drawn over the cascode's own n-well and is the ``in`` pin. The
       cascode is now 84/0.18 in 24 fingers with short contacts and a well just large enough, which
       wins back more than the pad and 3 fF of route cost. A gain-boosted common gate was not needed
     - ``cascode_tau`` at every corner with the pad extracted and 3 fF of route in the bench
   * - 29
     - ``gain_tt`` read the swing from the reset level, where Cf is shorted, to full scale. The transfer
       from a frame without charge to a full-scale frame, both at ``sample``, was 0.8054 V at tt,
       because the rest level sits 5 mV above the reset level
     - Medium
     - The row reads ``span_v`` of the ``inl`` bench, out at ``sample`` of the 0 pC frame minus that of
       the 0.8 pC frame, and Cf is sized on it
     - ``gain_tt`` on the ``inl`` bench at tt
   * - 30
     - ``sample_edge`` and ``reset_after_sample`` were measured in a bench with no analog cell, so they
       counted logic cycles. Window 2 closes where ``phs`` falls inside fcf_flip_drive, 0.35 ns after
       the ``swin`` pin at ss_cold
     - Medium
     - Both rows are measured in the ``frame`` bench, the whole channel with its logic, from ``phs``
       falling at the core to the ``sample`` edge and from that edge to ``rstn`` rising at the core.
       ``sample`` reaches the ADC through a kit buffer, as the control pins do. The output at the
       ``sample`` edge is held against its value after 400 ns in a row of its own
     - ``sample_edge``, ``reset_after_sample`` and ``sample_settled`` at every corner
   * - 31
     - At ss_cold the sink's bias pin sat 0.222 V below vdd, and the output cascode of fcf_bias had
       15 mV above saturation. The bias bench held the pin at 1.3 V, so no bench saw it. At ss_hot the
       output cascode was in triode
     - Medium
     - The output pfet of the mirror drives ``ib_sink`` alone. The input cascode stays and its gate
       bias sets the input device's drain about 0.25 V below vdd, near the pin's own level, so the
       copy stays within 3% of 10 uA
     - ``bias_mirror`` loads the pin with the extracted sink at every corner and prints each device's
       margin above saturation, read from copies driven at the inner nets. Own row
       ``bias_saturation_margin``, at least 50 mV
   * - 32
     - With fcf_channel drawn and listed, model and trim_temp would build their decks from
       netlist/fcf_channel.spice as well, and ngspice keeps the first of two subcircuits with one name
       without a word. loop and noise compose the leaves to break the loop at ``inn``
     - Medium
     - model and trim_temp name fcf_channel in their cell lists and take it from the sign-off command
       alone: their decks drop the project's netlist/ as they drop cells/. loop and noise stay on the
       leaves' extractions
     - The CI run, whose decks hold one fcf_channel, the extracted macro. A test of the scripts checks
       that a bench body read for a command bench holds no fcf_channel or leaf
   * - 33
     - The leaves' pins did not face their neighbours: the sink's ``isig`` was 20 um inside its edge,
       the core's ``out`` 26.7 um inside, and fcf_flip_drive's outputs came in another order than the
       core's phase pins
     - Medium
     - The sink's ``isig`` and codes are on its top edge, which faces the core. The core's ``out`` is
       on its left edge. fcf_flip_drive's outputs are on its bottom edge in the core's order (rstn,
       rstp, phu, phu_b, phf, phf_b, phs, phs_b, phd, phd_b)
     - Each leaf's LVS in its own configuration, and the macro's LVS. The macro script prints the
       drawn length of each phase line, and each pair's two lines are of one length
   * - 34
     - After a reset with neither a trim nor a code load, fcf_ctrl ran frames with both codes at 0. At
       110 uA every window pushed 5.5 pC into the filter and ``isig`` rose 0.77 V above vdd at ss_cold,
       where the steering pfets' junctions conduct into the vdd well
     - High
     - fcf_ctrl opens no window until a trim has finished or codes have been loaded. Until then its
       frames keep the input on ``vdump``
     - ``logic`` fails 4 of its idle frames on the former logic. Own row ``untrimmed_input``: three
       untrimmed frames at 110 uA at every corner keep ``isig`` and ``sum`` below vdd + 0.3 V (0.45 V
       of margin at ss_cold, against -0.47 V with the former logic)
   * - 35
     - At ff_hot_rc_high the comparator bench decided its 1 mV inputs only at the third strobe
       (40.6 ns), because 8 ns before them the bench had held a 100 mV input and the preamplifier
       recovers with a time constant of about 1.6 ns. The bench mixed the decision delay with the
       recovery, and nothing showed the time that the trim leaves after a large excursion
     - Medium
     - The comparator bench starts settled at 1 mV, so its delay is the decision alone. A second
       bench, ``comparator_recovery``, steps the input from either rail to 1 mV across VREF between
       4 and 30 ns before a strobe and finds the shortest time from which every decision is right.
       The trim strobes at least 60 ns after ``out`` comes back from its largest excursion
     - Own row ``comparator_recovery`` in fcf_comparator.toml, at most 60 ns at every corner, and
       both benches in ``make crossed`` on the macro
