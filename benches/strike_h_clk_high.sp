* ilex strike on h while CLK is high: @CELL@ at @CORNER@, 2 mA on h holding 1
@HEADER@
.include "@STDCELL@"
.include "@NETLIST@"

* supplies
Vvdd vdd 0 @VDD@
Vvss vss 0 0

* one rising edge at 3 ns, CLK high for 20 ns, fast ramps (18.6 ps slew)
Vclk clk 0 PULSE(0 @VDD@ 3n 31p 31p 20n 60n)

* D is 1 at the edge and falls 1 ns after it, so the master sees the complement once CLK falls
Vdin din 0 PWL(0 @VDD@ 1.5n @VDD@ 1.55n 0 4n 0 4.05n @VDD@)
* Xdrive by port: Y=d A=din VDD=vdd VSS=vss
Xdrive d din vdd vss sg13g2_inv_1

* device under test
* Xdut by port: Q=q CLK=clk D=d VDD=vdd VSS=vss
@DUT@
Cload q 0 5f

* strike at 8 ns, I0 = 2 mA, tau1 = 200 ps, tau2 = 50 ps, pulling h toward VSS
Bstrike xdut.h 0 I = time > 8n ? 2m*(exp(-(time-8n)/200p) - exp(-(time-8n)/50p)) : 0

.ic v(xdut.h)=0 v(xdut.hr)=0 v(xdut.hb)=@VDD@ v(xdut.hbr)=@VDD@ v(q)=0

.control
set num_threads=1
tran 10p 30n

* before the strike, 5 ns after it, at the end of the high phase and in the low phase
meas tran q_pre find v(q) at=7.9n
meas tran h_pre find v(xdut.h) at=7.9n
meas tran x_pre find v(xdut.x) at=7.9n
meas tran h_min min v(xdut.h) from=8n to=9n
meas tran x_min min v(xdut.x) from=8n to=9n
meas tran h_back when v(xdut.h)=@HALF@ rise=1 from=8.2n
meas tran h_mid find v(xdut.h) at=13n
meas tran x_mid find v(xdut.x) at=13n
meas tran hr_mid find v(xdut.hr) at=13n
meas tran hb_mid find v(xdut.hb) at=13n
meas tran hbr_mid find v(xdut.hbr) at=13n
meas tran q_mid find v(q) at=13n
meas tran h_end find v(xdut.h) at=22.9n
meas tran hb_end find v(xdut.hb) at=22.9n
meas tran hbr_end find v(xdut.hbr) at=22.9n
meas tran q_end find v(q) at=22.9n
meas tran h_low find v(xdut.h) at=29.9n
meas tran hr_low find v(xdut.hr) at=29.9n
meas tran hb_low find v(xdut.hb) at=29.9n
meas tran hbr_low find v(xdut.hbr) at=29.9n
meas tran q_low find v(q) at=29.9n

echo "q_pre = $&q_pre"
echo "h_pre = $&h_pre"
echo "x_pre = $&x_pre"
echo "h_min = $&h_min"
echo "x_min = $&x_min"
echo "h_back = $&h_back"
echo "h_mid = $&h_mid"
echo "x_mid = $&x_mid"
echo "hr_mid = $&hr_mid"
echo "hb_mid = $&hb_mid"
echo "hbr_mid = $&hbr_mid"
echo "q_mid = $&q_mid"
echo "h_end = $&h_end"
echo "hb_end = $&hb_end"
echo "hbr_end = $&hbr_end"
echo "q_end = $&q_end"
echo "h_low = $&h_low"
echo "hr_low = $&hr_low"
echo "hb_low = $&hb_low"
echo "hbr_low = $&hbr_low"
echo "q_low = $&q_low"

* figure
set hcopydevtype = svg
set hcopywidth = 900
set hcopyheight = 500
hardcopy strike.svg v(clk) v(xdut.h) v(xdut.x) v(xdut.hr) v(xdut.hb) v(xdut.hbr) v(q)
.endc
.end
