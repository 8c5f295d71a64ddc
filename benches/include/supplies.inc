* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ibias 10u
RIB vdd ibias 1Meg
