* bootstrap_ron: on-resistance of sar10_bootstrap across the input range, tracking onto one array's capacitance

* SUPPLIES
vdda vdda 0 {vdd}

* SAMPLE CLOCK
* 250 ns of hold charge the boost capacitors, then the switches track until the reading at 480 ns.
vsample sample_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 500n 1u)
rsample sample_source sample_in 100
xsamplebuf sample sample_in vdda 0 sg13g2_buf_4

* LEVELS
* Each switch passes 10 uA (100 mV over 10 kohm) from its output to a source 0.1 V above its input.
.subckt ronlevel vdda sample level=0.5
vin in 0 {level}
xsw vdda 0 sample in out sar10_bootstrap
xplate out 0 cap_cmim w=46.7u l=46.7u
rprobe out sink 10k
vsink sink 0 {level + 0.1}
.ends

x0 vdda sample ronlevel level=0
x1 vdda sample ronlevel level=0.25
x2 vdda sample ronlevel level=0.5
x3 vdda sample ronlevel level=0.75
x4 vdda sample ronlevel level=1.0

.control
set num_threads=1
save v(x0.in) v(x0.out) v(x0.sink) v(x1.in) v(x1.out) v(x1.sink) v(x2.in) v(x2.out) v(x2.sink)
+ v(x3.in) v(x3.out) v(x3.sink) v(x4.in) v(x4.out) v(x4.sink)
tran 1n 480n

let ron_min_ohm = 1e9
let ron_max_ohm = 0
meas tran vin_0 find v(x0.in) at=480n
meas tran vout_0 find v(x0.out) at=480n
meas tran vsink_0 find v(x0.sink) at=480n
let ron_0_ohm = (vout_0 - vin_0)/((vsink_0 - vout_0)/10e3)
echo ron_0_ohm = $&ron_0_ohm
let ron_min_ohm = min(ron_min_ohm, ron_0_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_0_ohm)
meas tran vin_1 find v(x1.in) at=480n
meas tran vout_1 find v(x1.out) at=480n
meas tran vsink_1 find v(x1.sink) at=480n
let ron_1_ohm = (vout_1 - vin_1)/((vsink_1 - vout_1)/10e3)
echo ron_1_ohm = $&ron_1_ohm
let ron_min_ohm = min(ron_min_ohm, ron_1_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_1_ohm)
meas tran vin_2 find v(x2.in) at=480n
meas tran vout_2 find v(x2.out) at=480n
meas tran vsink_2 find v(x2.sink) at=480n
let ron_2_ohm = (vout_2 - vin_2)/((vsink_2 - vout_2)/10e3)
echo ron_2_ohm = $&ron_2_ohm
let ron_min_ohm = min(ron_min_ohm, ron_2_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_2_ohm)
meas tran vin_3 find v(x3.in) at=480n
meas tran vout_3 find v(x3.out) at=480n
meas tran vsink_3 find v(x3.sink) at=480n
let ron_3_ohm = (vout_3 - vin_3)/((vsink_3 - vout_3)/10e3)
echo ron_3_ohm = $&ron_3_ohm
let ron_min_ohm = min(ron_min_ohm, ron_3_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_3_ohm)
meas tran vin_4 find v(x4.in) at=480n
meas tran vout_4 find v(x4.out) at=480n
meas tran vsink_4 find v(x4.sink) at=480n
let ron_4_ohm = (vout_4 - vin_4)/((vsink_4 - vout_4)/10e3)
echo ron_4_ohm = $&ron_4_ohm
let ron_min_ohm = min(ron_min_ohm, ron_4_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_4_ohm)
echo ron_min_ohm = $&ron_min_ohm
echo ron_max_ohm = $&ron_max_ohm
.endc

.end
