* met5 ground strap, 1 ohm at 27 C, from the core's ground rail to the ground pad; the core
* draws from the supply pad and returns through the strap (gsupply.inc has both pads)
rstrap gcore gpad sky130_fd_pr__res_generic_m5 w=20 l=724
rgpad gpad gbounce 0.2
ccore pad gcore 200p

* strap load, 1 A/V from ctl, about 1 ns edges
vctl ctl 0 dc 0
rctl ctl ctl_f 1k
cctl ctl_f 0 0.3p
gload pad gcore ctl_f 0 1

* macro supply and ground, tied at the pads, and kelvin lines, with ammeters
vimacro pad vdd_line 0
rvdd vdd_line vdd_m 0.1
rvss gpad vss_m 0.1
visense sense_line gpad 0
rsr sense_line sense_r 2
rsc gcore sense_c 2

* strap drop as the benches read it, core ground above the pad
edrop sdrop 0 gcore gpad 1

.include tsense.inc
