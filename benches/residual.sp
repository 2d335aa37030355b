* Residual cancellation

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include frame_controls.inc
.include codes_65u.inc
.param vdd=1.8 vref=1.15 isensor=65u

* residual steps in reset: warm-up 0, then +3, 0 and -3 uA, no signal
Iresidual 0 in PWL(0 0 230n 0 232n 3u 450n 3u 452n 0 670n 0 672n -3u)

.tran 0.1n 880n 0 1n
.save v(out) i(Vdump_src)

.control
set num_threads=1
* cancel the code's current: at the operating point the input is dumped, so the dump current is
* the residual. A second pass takes out the sink's response to the smaller VDUMP drop.
op
let dumped = i(Vdump_src)
let isensor_trimmed = @Isensor[dc] - dumped
let sink_ua = isensor_trimmed * 1e6
let untrimmed_ua = dumped * 1e6
echo "sink_ua = $&sink_ua"
echo "untrimmed_ua = $&untrimmed_ua"
alter Isensor dc = $&isensor_trimmed
op
let isensor_trimmed = @Isensor[dc] - i(Vdump_src)
alter Isensor dc = $&isensor_trimmed
op
let cancelled_ua = i(Vdump_src) * 1e6
echo "cancelled_ua = $&cancelled_ua"
run

* settled output at the sample edge (210 ns into the frame)
meas tran plus find v(out) at=430n
meas tran zero find v(out) at=650n
meas tran minus find v(out) at=870n
let error_plus = abs(plus - zero) * 1000
let error_minus = abs(minus - zero) * 1000
echo "error_mv = $&error_plus"
echo "error_mv = $&error_minus"

* part that follows the residual's sign, and part that does not
let odd_mv = (plus - minus) * 500
let even_mv = ((plus + minus) / 2 - zero) * 1000
echo "odd_mv = $&odd_mv"
echo "even_mv = $&even_mv"

* the same at the end of window 2, where the OTA still lags the ramp
meas tran plus_edge find v(out) at=390n
meas tran zero_edge find v(out) at=610n
meas tran minus_edge find v(out) at=830n
let edge_plus = abs(plus_edge - zero_edge) * 1000
let edge_minus = abs(minus_edge - zero_edge) * 1000
echo "edge_error_mv = $&edge_plus"
echo "edge_error_mv = $&edge_minus"
.endc

.end
