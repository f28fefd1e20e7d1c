* stated ports with a blank line between them and the instance
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xdrive by port: Y=d A=din VDD=vdd VSS=vss

Xdrive d din vdd vss sg13g2_inv_1
.end
