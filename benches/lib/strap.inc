* met5 supply strap, 1 ohm at 27 C, and the core rail it feeds
rstrap pad core sky130_fd_pr__res_generic_m5 w=20 l=724
ccore core 0 200p

* strap load, 1 A/V from ctl, about 1 ns edges
vctl ctl 0 dc 0
rctl ctl ctl_f 1k
cctl ctl_f 0 0.3p
gload core 0 ctl_f 0 1

* macro supply and kelvin lines, with ammeters
vimacro pad vdd_line 0
rvdd vdd_line vdd_m 0.1
visense pad sense_line 0
rsp sense_line sense_p 2
rsn core sense_n 2

* strap drop as the benches read it, pad end above core end
edrop sdrop 0 pad core 1

.include tsense.inc
