* an instance of a cell that no CDL holds
Vvdd vdd 0 1.2
Vvss vss 0 0
* Xdrive by port: Y=d A=din VDD=vdd VSS=vss
Xdrive d din vdd vss nokit_inv_1
.end
