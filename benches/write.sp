* ilex write bench: @CELL@ at @CORNER@, clock slew @SLEW@
@HEADER@
.include "@STDCELL@"
.include "@NETLIST@"

* supplies
Vvdd vdd 0 @VDD@
Vvss vss 0 0

* clock starts low, ramps are straight and last the slew over 0.6
Vclk clk 0 PULSE(0 @VDD@ @T_RISE1@ @RAMP@ @RAMP@ @PHASE@ @PERIOD@)

* D through a kit inverter: 1 before the first rising edge, 0 in the first high phase, 1 in the second
Vdin din 0 PWL(0 @VDD@ @T_D1@ @VDD@ @T_D1E@ 0 @T_D0@ 0 @T_D0E@ @VDD@ @T_D2@ @VDD@ @T_D2E@ 0)
* Xdrive by port: Y=d A=din VDD=vdd VSS=vss
Xdrive d din vdd vss sg13g2_inv_1

* device under test with 5 fF on Q
* Xdut by port: Q=q CLK=clk D=d VDD=vdd VSS=vss
@DUT@
Cload q 0 5f

* start from a stored 0
.ic v(xdut.h)=0 v(xdut.hr)=0 v(xdut.hb)=@VDD@ v(xdut.hbr)=@VDD@ v(q)=0

.control
set num_threads=1
tran 10p @T_STOP@

* write 1 at the first rising edge
meas tran d_w1 trig v(clk) val=@HALF@ rise=1 targ v(q) val=@HALF@ rise=1
meas tran q_w1 find v(q) at=@T_W1@
meas tran hpeak_w1 max v(xdut.h) from=@T_RISE1@ to=@T_K1@
meas tran h_w1 find v(xdut.h) at=@T_W1@
meas tran hr_w1 find v(xdut.hr) at=@T_W1@
meas tran hb_w1 find v(xdut.hb) at=@T_W1@
meas tran hbr_w1 find v(xdut.hbr) at=@T_W1@

* D falls while CLK is high, the falling edge must keep 1
meas tran q_k1 find v(q) at=@T_K1@
meas tran h_k1 find v(xdut.h) at=@T_K1@
meas tran hr_k1 find v(xdut.hr) at=@T_K1@
meas tran hb_k1 find v(xdut.hb) at=@T_K1@
meas tran hbr_k1 find v(xdut.hbr) at=@T_K1@

* write 0 at the second rising edge
meas tran d_w0 trig v(clk) val=@HALF@ rise=2 targ v(q) val=@HALF@ fall=1
meas tran q_w0 find v(q) at=@T_W0@
meas tran h_w0 find v(xdut.h) at=@T_W0@
meas tran hr_w0 find v(xdut.hr) at=@T_W0@
meas tran hb_w0 find v(xdut.hb) at=@T_W0@
meas tran hbr_w0 find v(xdut.hbr) at=@T_W0@

* D rises while CLK is high, the falling edge must keep 0
meas tran q_k0 find v(q) at=@T_K0@
meas tran h_k0 find v(xdut.h) at=@T_K0@
meas tran hr_k0 find v(xdut.hr) at=@T_K0@
meas tran hb_k0 find v(xdut.hb) at=@T_K0@
meas tran hbr_k0 find v(xdut.hbr) at=@T_K0@

echo "d_w1 = $&d_w1"
echo "q_w1 = $&q_w1"
echo "hpeak_w1 = $&hpeak_w1"
echo "h_w1 = $&h_w1"
echo "hr_w1 = $&hr_w1"
echo "hb_w1 = $&hb_w1"
echo "hbr_w1 = $&hbr_w1"
echo "q_k1 = $&q_k1"
echo "h_k1 = $&h_k1"
echo "hr_k1 = $&hr_k1"
echo "hb_k1 = $&hb_k1"
echo "hbr_k1 = $&hbr_k1"
echo "d_w0 = $&d_w0"
echo "q_w0 = $&q_w0"
echo "h_w0 = $&h_w0"
echo "hr_w0 = $&hr_w0"
echo "hb_w0 = $&hb_w0"
echo "hbr_w0 = $&hbr_w0"
echo "q_k0 = $&q_k0"
echo "h_k0 = $&h_k0"
echo "hr_k0 = $&hr_k0"
echo "hb_k0 = $&hb_k0"
echo "hbr_k0 = $&hbr_k0"
@SAVE@
.endc
.end
