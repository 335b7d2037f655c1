* supply pad with source resistance
vsup supply 0 {vdd}
rsup supply pad 0.2
