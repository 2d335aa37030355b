* Trimmed channel running frames

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include sequencer.inc
.param vdd=1.8 vref=1.15 isensor=65u

* Trim ends at 1065 ns, then frame k starts at 1065 + 220k ns. Frame 0 has no signal,
* frames 1 and 2 full scale. The clock stops twice in frame 2, to hold its settle
* phase (1675 to 2075 ns) and its reset phase (2075 to 2475 ns) for 400 ns each.
* The first stop comes just after the sample edge at 1715 ns, so that the output
* at that edge can be held against its settled value.
Vrun run 0 PWL(0 {vdd} 1717n {vdd} 1717.2n 0 2072n 0 2072.2n {vdd} 2092n {vdd} 2092.2n 0 2452n 0 2452.2n {vdd})
Isignal 0 in PWL(0 0 1388n 0 1390n 16u 1475n 16u 1477n 0 1608n 0 1610n 16u 1695n 16u 1697n 0)

.tran 0.1n 2500n 0 1n
.save v(out) v(swin) v(rst) v(flip) i(Vsupply) v(vdd_src) v(sample) v(xdut.phs) v(xdut.rstn)

.control
set num_threads=1
echo "frame: trim at the sensor current, then three frames, the last with two phases held"
run

* supply power over frames 0 and 1
meas tran supply_current avg i(Vsupply) from=1065n to=1505n
meas tran supply_volts avg v(vdd_src) from=1065n to=1505n
let power_mw = -supply_current * supply_volts * 1000
echo "power_mw = $&power_mw"

* sample edge of frame 1 against window 2 closing and the reset gate opening inside the core
meas tran supply_top max v(vdd_src) from=1400n to=1500n
let half = supply_top / 2
meas tran sample_delay trig v(xdut.phs) val=$&half fall=1 td=1440n targ v(sample) val=$&half rise=1 td=1440n
meas tran reset_delay trig v(sample) val=$&half rise=1 td=1440n targ v(xdut.rstn) val=$&half rise=1 td=1440n
let sample_after_window2_ns = sample_delay * 1e9
let rst_after_sample_ns = reset_delay * 1e9
echo "sample_after_window2_ns = $&sample_after_window2_ns"
echo "rst_after_sample_ns = $&rst_after_sample_ns"

* output at the sample edge of frame 2 against its value at the end of the hold
meas tran out_at_sample find v(out) when v(sample)=$&half rise=1 td=1700n
meas tran out_held find v(out) at=2074n
let sample_error_mv = abs(out_at_sample - out_held) * 1000
echo "sample_error_mv = $&sample_error_mv"

* frame outputs at the sample edge
meas tran out_empty find v(out) at=1275n
meas tran out_full find v(out) at=1495n
let swing_v = out_empty - out_full
echo "swing_v = $&swing_v"

* waveform for the settling script and the datasheet plot: window 2 of frame 2 ends at
* 1675 ns, its reset starts at 2075 ns
wrdata frame_out.txt v(out) v(swin) v(flip) v(rst)
.endc

.end
