* as good.sp with no stated ports above the driver
Vvdd vdd 0 1.2
Vvss vss 0 0
Xdrive d din vdd vss sg13g2_inv_1
* Xkit by port: Q=qk Q_N=qnk CLK=clk D=d RESET_B=vdd VDD=vdd VSS=vss
Xkit qk qnk clk d vdd vdd vss sg13g2_dfrbp_1
.end
