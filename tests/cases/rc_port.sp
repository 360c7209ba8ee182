RC load behind a 50 ohm source at 915 MHz, 0 dBm available
Vsrc src 0 sin(0 0.6325 915meg)
Rs src p 50
Vsense p pl 0
Rload pl pc 30
Cload pc 0 2p
.control
set num_threads=1
tran 5p 43.7158n 0 5p
wrdata rc_port.dat v(p) i(Vsense) i(Vsrc) v(pl) v(pc)
meas tran vport_max max v(p) from=30n to=43.7158n
set numdgt=12
print vport_max
.endc
.end
