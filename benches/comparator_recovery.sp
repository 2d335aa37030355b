Comparator recovery from overdrive
.param vdd=1.8
.param vref=1.15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/fcf_comparator.spice

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* reference on inp, as the channel's vref
vref_source ref_source 0 {vref}
rref ref_source inp 100
cref inp 0 10p

* strobe through a kit buffer, rising every 20 ns from 10 ns; the judged edge is at 150 ns
vlogic logic 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk_buffer clk_source 0 0 logic logic clk sky130_fd_sc_hd__buf_2
cclk clk 0 10f

* One comparator held at a rail, where the strobes before find it, then stepped to
* 1 mV on the other side of vref a given time before the judged edge. The rails lie
* beyond any level that out reaches in a frame.
.subckt recovery_probe inp clk dec vdd rail=0 final=1.15 before=10n
vinn_source inn_source 0 pwl(0 {rail} {150n - before} {rail} {150n - before + 0.2n} {final})
rinn inn_source inn 1k
cinn inn 0 0.5p
xcomparator inp inn clk dec vdd 0 fcf_comparator
cdec dec 0 10f
.ends recovery_probe

* from 0 V to 1 mV above vref, where dec must end low
xlow_4 inp clk low_4 vdd recovery_probe rail=0 final={vref+0.001} before=4n
xlow_5 inp clk low_5 vdd recovery_probe rail=0 final={vref+0.001} before=5n
xlow_6 inp clk low_6 vdd recovery_probe rail=0 final={vref+0.001} before=6n
xlow_7 inp clk low_7 vdd recovery_probe rail=0 final={vref+0.001} before=7n
xlow_8 inp clk low_8 vdd recovery_probe rail=0 final={vref+0.001} before=8n
xlow_10 inp clk low_10 vdd recovery_probe rail=0 final={vref+0.001} before=10n
xlow_12 inp clk low_12 vdd recovery_probe rail=0 final={vref+0.001} before=12n
xlow_15 inp clk low_15 vdd recovery_probe rail=0 final={vref+0.001} before=15n
xlow_20 inp clk low_20 vdd recovery_probe rail=0 final={vref+0.001} before=20n
xlow_30 inp clk low_30 vdd recovery_probe rail=0 final={vref+0.001} before=30n

* from vdd to 1 mV below vref, where dec must end high
xhigh_4 inp clk high_4 vdd recovery_probe rail={vdd} final={vref-0.001} before=4n
xhigh_5 inp clk high_5 vdd recovery_probe rail={vdd} final={vref-0.001} before=5n
xhigh_6 inp clk high_6 vdd recovery_probe rail={vdd} final={vref-0.001} before=6n
xhigh_7 inp clk high_7 vdd recovery_probe rail={vdd} final={vref-0.001} before=7n
xhigh_8 inp clk high_8 vdd recovery_probe rail={vdd} final={vref-0.001} before=8n
xhigh_10 inp clk high_10 vdd recovery_probe rail={vdd} final={vref-0.001} before=10n
xhigh_12 inp clk high_12 vdd recovery_probe rail={vdd} final={vref-0.001} before=12n
xhigh_15 inp clk high_15 vdd recovery_probe rail={vdd} final={vref-0.001} before=15n
xhigh_20 inp clk high_20 vdd recovery_probe rail={vdd} final={vref-0.001} before=20n
xhigh_30 inp clk high_30 vdd recovery_probe rail={vdd} final={vref-0.001} before=30n

.tran 50p 170n 0 0.2n

.control
set num_threads=1
echo "comparator_recovery: 1 mV decisions 4 to 30 ns after a step from either rail"
run

* Recovery is the shortest step-to-strobe time from which every longer one decides
* right. A run in which even 30 ns fails prints 40, the entry after the last.
let before = vector(11)
let before[0] = 4
let before[1] = 5
let before[2] = 6
let before[3] = 7
let before[4] = 8
let before[5] = 10
let before[6] = 12
let before[7] = 15
let before[8] = 20
let before[9] = 30
let before[10] = 40
meas tran supply_level find v(vdd) at=169n
let threshold = supply_level / 2
let recovery_low_ns = 4
let recovery_high_ns = 4
let k = 0
foreach name low_4 low_5 low_6 low_7 low_8 low_10 low_12 low_15 low_20 low_30
  meas tran level find v($name) at=169n
  if level > threshold
    let recovery_low_ns = before[k + 1]
  end
  let k = k + 1
end
let k = 0
foreach name high_4 high_5 high_6 high_7 high_8 high_10 high_12 high_15 high_20 high_30
  meas tran level find v($name) at=169n
  if level < threshold
    let recovery_high_ns = before[k + 1]
  end
  let k = k + 1
end
let recovery_ns = recovery_low_ns
if recovery_high_ns > recovery_low_ns
  let recovery_ns = recovery_high_ns
end
echo "recovery_low_ns = $&recovery_low_ns"
echo "recovery_high_ns = $&recovery_high_ns"
echo "recovery_ns = $&recovery_ns"
.endc

.end
