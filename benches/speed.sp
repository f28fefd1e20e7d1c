* ilex_dfsei_1 against sg13g2_dfrbp_1: clock-to-Q, both cells in one run
* Clock slew 18.6 ps (20 % to 80 %, a straight ramp of 31 ps), 20 fF on each Q, each D from its own sg13g2_inv_1.
* Edges at 3, 9 and 15 ns: the first stores 0, the second writes 1, the third writes 0.

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* clock: 3 ns low, 3 ns high, period 6 ns
Vclk clk 0 PULSE(0 {vdd} 3n 31p 31p 2.969n 6n)

* D input of both cells is the inverse of din: D low until 6 ns, high until 12 ns, then low
Vdin din 0 PWL(0 {vdd} 6n {vdd} 6.031n 0 12n 0 12.031n {vdd})
* Xd_ilex by port: Y=d_ilex A=din VDD=vdd VSS=vss
Xd_ilex d_ilex din vdd vss sg13g2_inv_1
* Xd_kit by port: Y=d_kit A=din VDD=vdd VSS=vss
Xd_kit d_kit din vdd vss sg13g2_inv_1

* Xdut by port: Q=q CLK=clk D=d_ilex VDD=vdd VSS=vss
Xdut q clk d_ilex vdd vss ilex_dfsei_1
Cq q 0 20f
* Xkit by port: Q=qk Q_N=qnk CLK=clk D=d_kit RESET_B=vdd VDD=vdd VSS=vss
Xkit qk qnk clk d_kit vdd vdd vss sg13g2_dfrbp_1
Cqk qk 0 20f

.control
set num_threads=1
tran 1p 18n
meas tran half find v(vdd) at=1n
let mid = half / 2
* clock-to-Q from CLK at VDD/2 to Q at VDD/2, each Q edge looked for only after D last moved
meas tran ilex_rise trig v(clk) val=mid rise=2 targ v(q) val=mid rise=1 td=6n
meas tran ilex_fall trig v(clk) val=mid rise=3 targ v(q) val=mid fall=1 td=14n
meas tran kit_rise trig v(clk) val=mid rise=2 targ v(qk) val=mid rise=1 td=6n
meas tran kit_fall trig v(clk) val=mid rise=3 targ v(qk) val=mid fall=1 td=14n
* master settling: D of ilex_dfsei_1 at VDD/2 to xb at VDD/2
meas tran settle_rise trig v(d_ilex) val=mid rise=1 targ v(xdut.xb) val=mid fall=1 td=5n
meas tran settle_fall trig v(d_ilex) val=mid fall=1 td=7n targ v(xdut.xb) val=mid rise=1 td=7n
let ilex_rise_ps = ilex_rise * 1e12
let ilex_fall_ps = ilex_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let settle_rise_ps = settle_rise * 1e12
let settle_fall_ps = settle_fall * 1e12
echo "ilex_rise_ps = $&ilex_rise_ps"
echo "ilex_fall_ps = $&ilex_fall_ps"
echo "kit_rise_ps = $&kit_rise_ps"
echo "kit_fall_ps = $&kit_fall_ps"
echo "settle_rise_ps = $&settle_rise_ps"
echo "settle_fall_ps = $&settle_fall_ps"
.endc
.end
