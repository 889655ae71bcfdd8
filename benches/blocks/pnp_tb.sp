* pnp_pair: delta-VBE at a 7:1 emitter current ratio
.include ../../spice/pnp_pair.spice

iq1 0 E1F 7u
iq2 0 E2 1u
xdut E1F E1S E2 0 pnp_pair

* kT/q ln 7 at the simulation temperature
bvt ideal 0 v = 8.617333e-5*(temper+273.15)*ln(7)
rvt ideal 0 1meg

.control
set num_threads=1
op
let dvbe_mv = (v(E1S) - v(E2))*1000
let ideal_mv = v(ideal)*1000
let dvbe_ratio = (v(E1S) - v(E2))/v(ideal)
let vbe1 = v(E1S)
print dvbe_mv ideal_mv dvbe_ratio vbe1
.endc
.end
