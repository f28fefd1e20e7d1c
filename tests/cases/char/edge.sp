* independent edge bench: ilex_oai22_1, A1 falling with A2 low and B1, B2 high, one table point
@HEADER@
.include "@NETLIST@"

* supplies
Vvdd vdd 0 @VDD@
Vvss vss 0 0

* A1 falls once with a straight ramp, the side inputs stay put
Va1 a1 0 PWL(0 @VDD@ @T_START@ @VDD@ @T_END@ 0)
Va2 a2 0 0
Vb1 b1 0 @VDD@
Vb2 b2 0 @VDD@
* Xdut by port: Y=y A1=a1 A2=a2 B1=b1 B2=b2 VDD=vdd VSS=vss
@DUT@
Cload y 0 @LOAD@

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09
.control
tran @STEP@ @T_STOP@ 0 @MAX_STEP@
meas tran delay trig v(a1) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
meas tran charge integ i(vvdd) from=0 to=@T_STOP@
meas tran leak_start find i(vvdd) at=@T_START@
echo "delay = $&delay"
echo "charge = $&charge"
echo "leak_start = $&leak_start"
.endc
.end
