* temperature sensor, 1 V plus 10 mV/K above 27 C
itemp 0 tsense 1
rtemp tsense 0 1 tc1=0.01
