* ota_ptat: open-loop DC gain and systematic offset at the macro's operating point
.include ../../spice/ota_ptat.spice

vsup VDDA 0 {vdd}

* bias lines from kit devices, arranged as in the bias block, fed with 1 uA
iref VDDA VBN 1u
xbn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp VBP VBN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xscp VCP VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp VCP VCP CPS VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwcp CPS VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xscn VCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcn VCN VCN CNS 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwcn CNS VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common mode at VBE1, 0.83 V at -40 C to 0.61 V at 85 C
bcm CM 0 v = 0.712 - 1.76e-3*(temper - 27)
rcm CM 0 1meg
vinp INP CM dc 0 ac 1

* servo: the output is held at VBP, the level of VGP in the macro, through a pole far below 1 Hz
berr ERR 0 v = v(OUT) - v(VBP)
rlow ERR SLOW 1e9
clow SLOW 0 1
binn INN 0 v = v(CM) + v(SLOW)

xdut VDDA 0 INP INN OUT VBN VBP VCP VCN ota_ptat

.control
set num_threads=1
op
let offset_mv = (v(INN) - v(INP))*1000
let out_v = v(OUT)
print offset_mv out_v
ac lin 1 1 1
let gain_db = db(v(OUT))
print gain_db
.endc
.end
