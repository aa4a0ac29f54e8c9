* bootstrapped gate for the device voltage check
.lib {lib} tt
.include {cells}
vsupply supply 0 1.8
vclock ck 0 pulse(1.8 0 0.2n 50p 50p 0.45n 1n)
vsignal sig 0 0.4
rload drain 0 20k
xdut sig drain ck supply 0 boost

.control
set num_threads=1
tran 1p 2n 0 2p
write {binary}
set filetype=ascii
write {ascii}
{measures}
.endc
.end
