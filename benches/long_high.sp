* ilex_dfsei_1 struck hold node with CLK held high for 20 ns
* Four high phases: h struck while it holds 1, then while it holds 0, then hr the same way.
* Each strike is 2 mA, tau1 = 200 ps, tau2 = 50 ps, 5 ns into the phase, and D holds the complement.

.param tph = 20n
.param tlo = 3n
.param period = 23n

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* clock rises at 3, 26, 49 and 72 ns
Vclk clk 0 PULSE(0 {vdd} 3n 30p 30p {tph} {period})

* D is captured at each rising edge and flips 1 ns later
Vd d 0 PWL(0 {vdd} 4n {vdd} 4.05n 0 27n 0 27.05n {vdd} 50n {vdd} 50.05n 0 73n 0 73.05n {vdd})

* Xdut by port: Q=q CLK=clk D=d VDD=vdd VSS=vss
Xdut q clk d vdd vss ilex_dfsei_1
Cload q 0 5f

* strikes at 8, 31, 54 and 77 ns, pulling toward the complement of the stored value
Bh xdut.h 0 I = (time > 8n ? 2m*(exp(-(time-8n)/200p) - exp(-(time-8n)/50p)) : 0)
+ - (time > 31n ? 2m*(exp(-(time-31n)/200p) - exp(-(time-31n)/50p)) : 0)
Bhr xdut.hr 0 I = (time > 54n ? 2m*(exp(-(time-54n)/200p) - exp(-(time-54n)/50p)) : 0)
+ - (time > 77n ? 2m*(exp(-(time-77n)/200p) - exp(-(time-77n)/50p)) : 0)

.control
set num_threads=1
tran 10p 95n

* read each net at the end of each high phase
meas tran supply find v(vdd) at=1n
meas tran h1 find v(xdut.h) at=22.5n
meas tran x1 find v(xdut.x) at=22.5n
meas tran q1 find v(q) at=22.5n
meas tran h2 find v(xdut.h) at=45.5n
meas tran x2 find v(xdut.x) at=45.5n
meas tran q2 find v(q) at=45.5n
meas tran h3 find v(xdut.hr) at=68.5n
meas tran x3 find v(xdut.xr) at=68.5n
meas tran q3 find v(q) at=68.5n
meas tran h4 find v(xdut.hr) at=91.5n
meas tran x4 find v(xdut.xr) at=91.5n
meas tran q4 find v(q) at=91.5n

* count phases that end with a wrong or unsettled node
let high = 0.9 * supply
let low = 0.1 * supply
let bad1 = (h1 lt high) or (x1 lt high) or (q1 lt high)
let bad2 = (h2 gt low) or (x2 gt low) or (q2 gt low)
let bad3 = (h3 lt high) or (x3 lt high) or (q3 lt high)
let bad4 = (h4 gt low) or (x4 gt low) or (q4 gt low)
let flips = bad1 + bad2 + bad3 + bad4
echo "flips = $&flips"
echo "cases = 4"
.endc
.end
