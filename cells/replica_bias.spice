.subckt replica_bias vctrl bias_en vbn vbp vdd vss
Rplaceholder vdd vss 1e12
.ends
