* Frames before any trim or code load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include sequencer.inc
.param vdd=1.8 vref=1.15 isensor=110u

* Neither trim nor load is requested, so both codes stay at 0 and nothing is sunk. The logic
* leaves reset at 25 ns and runs frames of 220 ns; three frames end at 685 ns.
Vrun run 0 {vdd}

.tran 0.1n 700n 0 1n
.save v(xdut.isig) v(xdut.sum) v(vdd) v(swin)

.control
set num_threads=1
echo "untrimmed: three frames at 110 uA with no trim and no code load"
alterparam trim_request = 0
reset
run

* input and summing node against vdd, where the steering pfets' junctions would conduct
meas tran isig_peak_v max v(xdut.isig) from=25n to=700n
meas tran sum_peak_v max v(xdut.sum) from=25n to=700n
meas tran vdd_low_v min v(vdd) from=25n to=700n
meas tran swin_peak_v max v(swin) from=25n to=700n
let junction_margin_v = vdd_low_v + 0.3 - max(isig_peak_v, sum_peak_v)
echo "junction_margin_v = $&junction_margin_v"
.endc

.end
