* nor4 form bench: @FORM@ at @CORNER@, input @INPUT@, slew @SLEW@, load @LOAD@
@HEADER@
.include "@STDCELL@"
.include "@CANDIDATES@"

* supplies
Vvdd vdd 0 @VDD@
Vvss vss 0 0

* one input ramps up and back down, the others stay low
Vin in 0 PWL(0 0 @T_RISE@ 0 @T_RISE_END@ @VDD@ @T_FALL@ @VDD@ @T_FALL_END@ 0)
* Xdut by port: Y=y A=@A@ B=@B@ C=@C@ D=@D@ VDD=vdd VSS=vss
@DUT@
Cload y 0 @LOAD@

.control
set num_threads=1
tran @STEP@ @T_STOP@ 0 @STEP@

* delays and output slews
meas tran delay_fall trig v(in) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
meas tran delay_rise trig v(in) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
meas tran slew_fall trig v(y) val=@HIGH@ fall=1 targ v(y) val=@LOW@ fall=1
meas tran slew_rise trig v(y) val=@LOW@ rise=1 targ v(y) val=@HIGH@ rise=1

* charge drawn from the input source on each edge
meas tran charge_rise integ i(vin) from=@T_RISE@ to=@T_FALL@
meas tran charge_fall integ i(vin) from=@T_FALL@ to=@T_END@

* settled levels of Y before each edge and at the end
meas tran y_start find v(y) at=@T_RISE@
meas tran y_low find v(y) at=@T_FALL@
meas tran y_end find v(y) at=@T_END@

echo "delay_fall = $&delay_fall"
echo "delay_rise = $&delay_rise"
echo "slew_fall = $&slew_fall"
echo "slew_rise = $&slew_rise"
echo "charge_rise = $&charge_rise"
echo "charge_fall = $&charge_fall"
echo "y_start = $&y_start"
echo "y_low = $&y_low"
echo "y_end = $&y_end"
@SAVE@
.endc
.end
