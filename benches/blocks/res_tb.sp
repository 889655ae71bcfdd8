* res_r1r2: R2/R1 from force and sense at 1 uA each
.include ../../spice/res_r1r2.spice

ir1 0 R1F 1u
ir2 0 R2F 1u
xdut R1F R1S 0 R2F R2S 0 res_r1r2

.control
set num_threads=1
op
let r1_kohm = v(R1S)/1u/1000
let r2_kohm = v(R2S)/1u/1000
let r2_r1 = v(R2S)/v(R1S)
print r1_kohm r2_kohm r2_r1
.endc
.end
