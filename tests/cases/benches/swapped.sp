* as good.sp with CLK and D of the kit flip-flop swapped on the X line
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xdrive by port: Y=d A=din VDD=vdd VSS=vss
Xdrive d din vdd vss sg13g2_inv_1
* Xkit by port: Q=qk Q_N=qnk CLK=clk D=d RESET_B=vdd VDD=vdd VSS=vss
Xkit qk qnk d clk vdd vdd vss sg13g2_dfrbp_1
.end
