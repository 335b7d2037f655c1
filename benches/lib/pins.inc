* code pins
vcode0 code0_src 0 dc {code0*vdd}
vcode1 code1_src 0 dc {code1*vdd}
vcode2 code2_src 0 dc {code2*vdd}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
