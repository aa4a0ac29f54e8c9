xdut test deck for device voltages, whose title is not an instance
vsupply supply 0 1.8
xother sig drain decoy
xdut sig drain ck
+ supply 0 pair
.control
set num_threads=1
tran 1p 3n
write waves.raw
.endc
.end
