* ota_ptat: open-loop DC gain, systematic offset and folding current at the macro's operating point
.include ../../spice/ota_ptat.spice
.include ../../spice/bias.spice

vsup VDDA 0 {vdd}

* bias lines from the bias block, fed with the copies of ip and ip + ic that the core mirror gives it
iref VDDA VBN 2u
iicp VDDA ICP 2u
xbias VDDA 0 VBN VBP VCP VCN ICP VBT bias

* level of vgp in the macro, from a core mirror unit's source device at 1 uA
xgp VGPL VGPL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
igp VGPL 0 1u

* common mode at VBE1, 0.83 V at -40 C to 0.61 V at 85 C
bcm CM 0 v = 0.712 - 1.76e-3*(temper - 27)
rcm CM 0 1meg
vinp INP CM dc 0 ac 1

* servo: the output is held at the vgp level through a pole far below 1 Hz
berr ERR 0 v = v(OUT) - v(VGPL)
rlow ERR SLOW 1e9
clow SLOW 0 1
binn INN 0 v = v(CM) + v(SLOW)

* supply through an ammeter: the folding sources are the only dc path from vdda
vfold VDDA VDDAF 0
xdut VDDAF 0 INP INN OUT VBT VBP VCP VCN ota_ptat

* second copy with its pair steered fully to one side and its output held at the vgp level, where the
* output sources exactly the tail current
bstp INPS 0 v = v(CM) + 0.3
bstn INNS 0 v = v(CM) - 0.3
esteer HOLD 0 VGPL 0 1
vsteer OUTS HOLD 0
xsteer VDDA 0 INPS INNS OUTS VBT VBP VCP VCN ota_ptat

.control
set num_threads=1
op
let offset_mv = (v(INN) - v(INP))*1000
let out_v = v(OUT)
let fold_ua = i(vfold)*1e6/2
let tail_ua = i(vsteer)*1e6
let fold_tail = fold_ua/tail_ua
print offset_mv out_v fold_ua tail_ua fold_tail
ac lin 1 1 1
let gain_db = db(v(OUT))
print gain_db
.endc
.end
