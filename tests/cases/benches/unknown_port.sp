* the stated ports of the kit flip-flop name RN, which sg13g2_dfrbp_1 does not have
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xkit by port: Q=qk Q_N=qnk CLK=clk D=d RN=vdd VDD=vdd VSS=vss
Xkit qk qnk clk d vdd vdd vss sg13g2_dfrbp_1
.end
