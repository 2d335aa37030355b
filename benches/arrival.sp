* Latest signal arrival before window 2

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/fcf_channel.spice
.include channel_conditions.inc
.include frame_controls.inc
.include codes_20u.inc
.param vdd=1.8 vref=1.15 isensor=20u

* Full-scale steps (16 uA, 2 ns edges) whose midpoints come 25, 15, 10, 7, 5, 3 and 1 ns before
* window 2 opens (120 ns into each frame), one frame each after a warm-up frame. Each step ends
* at 195 ns, after window 2 closes.
Isignal 0 in PWL(0 0
+ 314n 0 316n 16u 415n 16u 417n 0
+ 544n 0 546n 16u 635n 16u 637n 0
+ 769n 0 771n 16u 855n 16u 857n 0
+ 992n 0 994n 16u 1075n 16u 1077n 0
+ 1214n 0 1216n 16u 1295n 16u 1297n 0
+ 1436n 0 1438n 16u 1515n 16u 1517n 0
+ 1658n 0 1660n 16u 1735n 16u 1737n 0)

.tran 0.1n 1760n 0 0.2n
.save v(out)

.control
set num_threads=1
echo "arrival: full-scale steps at 20 uA of sensor bias, arriving later each frame"
run

* output at each sample edge, 210 ns into the frame
let lead = vector(7)
compose lead values 25 15 10 7 5 3 1
let sample = vector(7)
let index = 0
while index < 7
  let at = 430n + 220n * index
  meas tran level find v(out) at=$&at
  let sample[index] = level
  let index = index + 1
end

* error against the earliest arrival; the latest arrival is the last lead before the first miss
let error_mv = (sample - sample[0]) * 1000
let latest = lead[0]
let index = 1
let missed = 0
while index < 7
  let size = abs(error_mv[index])
  if size > 1
    let missed = 1
  end
  if missed = 0
    let latest = lead[index]
  end
  let index = index + 1
end
print lead error_mv
echo "latest_arrival_ns = $&latest"
let full_scale_v = sample[0]
echo "full_scale_out_v = $&full_scale_v"
.endc

.end
