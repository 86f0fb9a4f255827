anotherm ring pair stand-in for the raw file reader
* generator of ring_pair.bin and ring_pair.txt, run here as: ngspice -b ring_pair.cir

* 45 MHz ptat and 20.5 MHz reference ring stand-ins, 1.2 V pulses
vptat ptat 0 pulse(0 1.2 2n 0.5n 0.5n 10.6111n 22.2222n)
vref ref 0 pulse(0 1.2 3n 1n 1n 23.3902n 48.7805n)
rptat ptat 0 1meg
rref ref 0 1meg

.control
set num_threads=1
tran 2n 140n
set filetype=binary
write ring_pair.bin v(ptat) v(ref)
set filetype=ascii
write ring_pair.txt v(ptat) v(ref)
.endc
.end
