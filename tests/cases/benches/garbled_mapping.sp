* stated ports with one port that has no net
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xdrive by port: Y=d A= VDD=vdd VSS=vss
Xdrive d din vdd vss sg13g2_inv_1
.end
