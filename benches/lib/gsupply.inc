* supply pad with source resistance, and the ground pad's return to the bench ground, where a
* bench may put ground bounce
vsup supply 0 {vdd}
rsup supply pad 0.2
vbounce gbounce 0 dc 0
