* Supply and load
vin in 0 dc {vdd} ac 1
.include load.inc
