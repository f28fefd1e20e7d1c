* as swapped.sp with the X line continued, so the joined line must still be checked
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xkit by port: Q=qk Q_N=qnk CLK=clk D=d RESET_B=vdd VDD=vdd VSS=vss
Xkit qk qnk d clk
+ vdd vdd vss sg13g2_dfrbp_1
.end
