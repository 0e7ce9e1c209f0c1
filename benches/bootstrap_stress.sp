* bootstrap_stress: terminal voltages of every switch device over track and hold edges at both ends of the input range

* SUPPLIES
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref_filter 10
LREF vref_filter vref 1n

* SAMPLE CLOCK
* Four 62.5 ns cycles of hold charge the boost capacitors before the first track phase.
VCLK clock_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 249.5n 1u)
RCLK clock_source clock_in 100
XCLK sample clock_in vdda 0 sg13g2_buf_4

* INPUTS
* Each side sits at one end of the range for a whole cycle and steps to the other end
* within 1 ns of the rising sample edge that opens the next track phase.
VIN1 in1_source 0 pwl(0 0 1250n 0 1251n 1.0 2250n 1.0 2251n 0)
VIN2 in2_source 0 pwl(0 1.0 1250n 1.0 1251n 0 2250n 0 2251n 1.0)
RIN1 in1_source vin1 1k
RIN2 in2_source vin2 1k

* SWITCHES AND THEIR ARRAYS
X1 vdda 0 sample vin1 top1 sar10_bootstrap
X2 vdda 0 sample vin2 top2 sar10_bootstrap
XD1 top1 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XD2 top2 vref 0 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar10_cdac
XB8 d8 0 vdda 0 sg13g2_buf_1
XB7 d7 0 vdda 0 sg13g2_buf_1
XB6 d6 0 vdda 0 sg13g2_buf_1
XB5 d5 0 vdda 0 sg13g2_buf_1
XB4 d4 0 vdda 0 sg13g2_buf_1
XB3 d3 0 vdda 0 sg13g2_buf_1
XB2 d2 0 vdda 0 sg13g2_buf_1
XB1 d1 0 vdda 0 sg13g2_buf_1
XB0 d0 0 vdda 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(sample) v(vin1) v(vin2) v(top1) v(top2)
+ v(x1.y) v(x1.x) v(x1.g) v(x1.p) v(x1.gd1) v(x1.gd) v(x1.sampleb) v(x1.late_n) v(x1.late_c) v(x1.xdis) v(x1.tee) v(x1.sd) v(x1.nor_mid) v(x1.dis) v(x1.dis_mid)
+ v(x2.y) v(x2.x) v(x2.g) v(x2.p) v(x2.gd1) v(x2.gd) v(x2.sampleb) v(x2.late_n) v(x2.late_c) v(x2.xdis) v(x2.tee) v(x2.sd) v(x2.nor_mid) v(x2.dis) v(x2.dis_mid)
* The edges are resolved by the truncation error, so the largest step only has to cover the quiet holds.
tran 0.05n 3u 0 0.2n

* LARGEST TERMINAL SPAN PER DEVICE
* The span of a device is its highest terminal minus its lowest at each time point, so it
* covers gate-source, gate-drain, drain-source and every terminal to the bulk at once.
define upper(a, b) (a + b + abs(a - b))/2
define lower(a, b) (a + b - abs(a - b))/2
define span(d, g, s, b) vecmax(upper(upper(d, g), upper(s, b)) - lower(lower(d, g), lower(s, b)))

* Terminals in netlist order, drain gate source bulk, or both plates twice for a capacitor.
let vss = 0*v(vdda)
let device_span = vector(66)
let device_span[0] = span(v(x1.y), v(x1.x), v(x1.y), v(x1.x))
let device_span[1] = span(v(vdda), v(x1.g), v(x1.y), v(x1.y))
let device_span[2] = span(v(x1.x), v(x1.xdis), vss, vss)
let device_span[3] = span(v(x1.g), v(x1.p), v(x1.y), v(x1.y))
let device_span[4] = span(v(x1.p), v(x1.sd), v(vdda), v(vdda))
let device_span[5] = span(v(vin1), v(x1.g), v(x1.x), v(x1.x))
let device_span[6] = span(v(x1.p), v(x1.sd), v(x1.x), vss)
let device_span[7] = span(v(x1.p), v(x1.g), v(x1.x), v(x1.x))
let device_span[8] = span(v(x1.g), v(x1.y), v(x1.gd1), v(x1.gd1))
let device_span[9] = span(v(x1.gd1), v(vdda), v(x1.gd), v(x1.gd))
let device_span[10] = span(v(x1.gd), v(x1.dis), vss, vss)
let device_span[11] = span(v(x1.gd), v(x1.sampleb), v(vdda), v(vdda))
let device_span[12] = span(v(vin1), v(x1.g), v(x1.tee), v(x1.tee))
let device_span[13] = span(v(top1), v(x1.g), v(x1.tee), v(x1.tee))
let device_span[14] = span(v(x1.tee), v(x1.xdis), vss, vss)
let device_span[15] = span(v(vdda), v(top1), v(x1.tee), vss)
let device_span[16] = span(v(x1.tee), vss, v(x1.tee), vss)
let device_span[17] = span(v(x1.sampleb), v(sample), v(vdda), v(vdda))
let device_span[18] = span(v(x1.sampleb), v(sample), vss, vss)
let device_span[19] = span(v(x1.late_n), v(x1.sampleb), v(vdda), v(vdda))
let device_span[20] = span(v(x1.late_n), v(x1.sampleb), v(x1.late_c), vss)
let device_span[21] = span(v(x1.late_c), v(vdda), vss, vss)
let device_span[22] = span(v(x1.late_n), vss, v(x1.late_n), vss)
let device_span[23] = span(v(x1.xdis), v(x1.late_n), v(vdda), v(vdda))
let device_span[24] = span(v(x1.xdis), v(x1.late_n), vss, vss)
let device_span[25] = span(v(x1.nor_mid), v(x1.sampleb), v(vdda), v(vdda))
let device_span[26] = span(v(x1.sd), v(x1.xdis), v(x1.nor_mid), v(vdda))
let device_span[27] = span(v(x1.sd), v(x1.sampleb), vss, vss)
let device_span[28] = span(v(x1.sd), v(x1.xdis), vss, vss)
let device_span[29] = span(v(x1.dis_mid), v(sample), v(vdda), v(vdda))
let device_span[30] = span(v(x1.dis), v(x1.sd), v(x1.dis_mid), v(vdda))
let device_span[31] = span(v(x1.dis), v(sample), vss, vss)
let device_span[32] = span(v(x1.dis), v(x1.sd), vss, vss)
let device_span[33] = span(v(x2.y), v(x2.x), v(x2.y), v(x2.x))
let device_span[34] = span(v(vdda), v(x2.g), v(x2.y), v(x2.y))
let device_span[35] = span(v(x2.x), v(x2.xdis), vss, vss)
let device_span[36] = span(v(x2.g), v(x2.p), v(x2.y), v(x2.y))
let device_span[37] = span(v(x2.p), v(x2.sd), v(vdda), v(vdda))
let device_span[38] = span(v(vin2), v(x2.g), v(x2.x), v(x2.x))
let device_span[39] = span(v(x2.p), v(x2.sd), v(x2.x), vss)
let device_span[40] = span(v(x2.p), v(x2.g), v(x2.x), v(x2.x))
let device_span[41] = span(v(x2.g), v(x2.y), v(x2.gd1), v(x2.gd1))
let device_span[42] = span(v(x2.gd1), v(vdda), v(x2.gd), v(x2.gd))
let device_span[43] = span(v(x2.gd), v(x2.dis), vss, vss)
let device_span[44] = span(v(x2.gd), v(x2.sampleb), v(vdda), v(vdda))
let device_span[45] = span(v(vin2), v(x2.g), v(x2.tee), v(x2.tee))
let device_span[46] = span(v(top2), v(x2.g), v(x2.tee), v(x2.tee))
let device_span[47] = span(v(x2.tee), v(x2.xdis), vss, vss)
let device_span[48] = span(v(vdda), v(top2), v(x2.tee), vss)
let device_span[49] = span(v(x2.tee), vss, v(x2.tee), vss)
let device_span[50] = span(v(x2.sampleb), v(sample), v(vdda), v(vdda))
let device_span[51] = span(v(x2.sampleb), v(sample), vss, vss)
let device_span[52] = span(v(x2.late_n), v(x2.sampleb), v(vdda), v(vdda))
let device_span[53] = span(v(x2.late_n), v(x2.sampleb), v(x2.late_c), vss)
let device_span[54] = span(v(x2.late_c), v(vdda), vss, vss)
let device_span[55] = span(v(x2.late_n), vss, v(x2.late_n), vss)
let device_span[56] = span(v(x2.xdis), v(x2.late_n), v(vdda), v(vdda))
let device_span[57] = span(v(x2.xdis), v(x2.late_n), vss, vss)
let device_span[58] = span(v(x2.nor_mid), v(x2.sampleb), v(vdda), v(vdda))
let device_span[59] = span(v(x2.sd), v(x2.xdis), v(x2.nor_mid), v(vdda))
let device_span[60] = span(v(x2.sd), v(x2.sampleb), vss, vss)
let device_span[61] = span(v(x2.sd), v(x2.xdis), vss, vss)
let device_span[62] = span(v(x2.dis_mid), v(sample), v(vdda), v(vdda))
let device_span[63] = span(v(x2.dis), v(x2.sd), v(x2.dis_mid), v(vdda))
let device_span[64] = span(v(x2.dis), v(sample), vss, vss)
let device_span[65] = span(v(x2.dis), v(x2.sd), vss, vss)

* WORST DEVICE
let worst = -1
set worst_device = none
let i = 0
foreach device x1/xcb x1/xm2 x1/xm1 x1/xm3 x1/xm6 x1/xm4 x1/xm5 x1/xm11 x1/xm7 x1/xm10 x1/xm8 x1/xm9 x1/xmswa x1/xmswb x1/xmt x1/xmf x1/xct x1/xmi1p x1/xmi1n x1/xmi2p x1/xmi2n x1/xmi2r x1/xcd x1/xmi3p x1/xmi3n x1/xms1p x1/xms2p x1/xms1n x1/xms2n x1/xmd1p x1/xmd2p x1/xmd1n x1/xmd2n
+ x2/xcb x2/xm2 x2/xm1 x2/xm3 x2/xm6 x2/xm4 x2/xm5 x2/xm11 x2/xm7 x2/xm10 x2/xm8 x2/xm9 x2/xmswa x2/xmswb x2/xmt x2/xmf x2/xct x2/xmi1p x2/xmi1n x2/xmi2p x2/xmi2n x2/xmi2r x2/xcd x2/xmi3p x2/xmi3n x2/xms1p x2/xms2p x2/xms1n x2/xms2n x2/xmd1p x2/xmd2p x2/xmd1n x2/xmd2n
  if device_span[i] > worst
    let worst = device_span[i]
    set worst_device = $device
  end
  let i = i + 1
end

* ISOLATED P-WELLS
* The isolbox junctions are well diodes rated well beyond vdda in reverse, as are the n-wells
* of M2 and M3 on y, so they are left out of the spans and checked for forward bias instead. The n-well
* around M7 sits on g, so g below vss would forward-bias it to the substrate.
let forward = vecmax(v(x1.tee) - v(vdda))
let forward = upper(forward, vecmax(v(x1.x) - v(vdda)))
let forward = upper(forward, vecmax(v(x1.gd1) - v(x1.g)))
let forward = upper(forward, vecmax(v(x1.gd) - v(vdda)))
let forward = upper(forward, vecmax(vss - v(x1.g)))
let forward = upper(forward, vecmax(v(x2.tee) - v(vdda)))
let forward = upper(forward, vecmax(v(x2.x) - v(vdda)))
let forward = upper(forward, vecmax(v(x2.gd1) - v(x2.g)))
let forward = upper(forward, vecmax(v(x2.gd) - v(vdda)))
let forward = upper(forward, vecmax(vss - v(x2.g)))
let forward_mv = 1000*forward

let overstress_mv = 1000*(worst - vecmax(v(vdda)))
print overstress_mv
echo "worst device: $worst_device"
echo "largest isolation well forward bias (mV): $&forward_mv"
.endc

.end
