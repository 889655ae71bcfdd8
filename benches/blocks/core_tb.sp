* core_mirror: headroom of every source and cascode device in the enabled macro's operating point
.param vddd = 1.8
.include ../../spice/cotbias_analog.spice
.include ../drive.inc
.include ../loads.inc

vddas VDDA 0 {vdd}
ren vddds BIAS_EN 1k
rst vddds STARTUP_EN 1k
rcl vddds CLAMP_N 1k
cak AVDD_OK 0 5f
cck CORE_OK 0 5f

xdut VDDA VDDD 0 BIAS_EN STARTUP_EN CLAMP_N AVDD_OK CORE_OK TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3 0 0 IREF CMP cotbias_analog
.nodeset v(xdut.VGP)={vdd-0.8} v(xdut.VGC)={vdd-0.8} v(xdut.VGO)={vdd-0.8} v(xdut.E1F)=0.7 v(xdut.R1F)=0.7 v(xdut.R2F)=0.7
.nodeset v(xdut.VBN)=0.6 v(xdut.ICP)=0.65 v(xdut.VCN)=1 v(xdut.VCP)={vdd-0.95} v(xdut.VBP)={vdd-1.3}

.control
set num_threads=1
op

* least vds - vdsat over the ip and ic units and their copies
* The start-up's sense copies (xp11, xc3) are left out, because each pulls its node to vdda once it wins.
let src_xp1 = 1e3*(abs(@m.xdut.xcore.xp1.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp1 = 1e3*(abs(@m.xdut.xcore.xp1.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp1.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp2 = 1e3*(abs(@m.xdut.xcore.xp2.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp2 = 1e3*(abs(@m.xdut.xcore.xp2.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp2.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp3 = 1e3*(abs(@m.xdut.xcore.xp3.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp3.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp3 = 1e3*(abs(@m.xdut.xcore.xp3.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp3.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp4 = 1e3*(abs(@m.xdut.xcore.xp4.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp4.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp4 = 1e3*(abs(@m.xdut.xcore.xp4.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp4.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp5 = 1e3*(abs(@m.xdut.xcore.xp5.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp5.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp5 = 1e3*(abs(@m.xdut.xcore.xp5.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp5.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp6 = 1e3*(abs(@m.xdut.xcore.xp6.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp6.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp6 = 1e3*(abs(@m.xdut.xcore.xp6.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp6.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp7 = 1e3*(abs(@m.xdut.xcore.xp7.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp7.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp7 = 1e3*(abs(@m.xdut.xcore.xp7.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp7.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp8 = 1e3*(abs(@m.xdut.xcore.xp8.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp8.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp8 = 1e3*(abs(@m.xdut.xcore.xp8.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp8.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp9 = 1e3*(abs(@m.xdut.xcore.xp9.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp9.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp9 = 1e3*(abs(@m.xdut.xcore.xp9.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp9.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xp10 = 1e3*(abs(@m.xdut.xcore.xp10.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp10.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xp10 = 1e3*(abs(@m.xdut.xcore.xp10.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xp10.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xc1 = 1e3*(abs(@m.xdut.xcore.xc1.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xc1.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xc1 = 1e3*(abs(@m.xdut.xcore.xc1.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xc1.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xc2 = 1e3*(abs(@m.xdut.xcore.xc2.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xc2.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xc2 = 1e3*(abs(@m.xdut.xcore.xc2.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xc2.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xb1 = 1e3*(abs(@m.xdut.xcore.xb1.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb1.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xb1 = 1e3*(abs(@m.xdut.xcore.xb1.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb1.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xb2 = 1e3*(abs(@m.xdut.xcore.xb2.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb2.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xb2 = 1e3*(abs(@m.xdut.xcore.xb2.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb2.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_xb4 = 1e3*(abs(@m.xdut.xcore.xb4.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb4.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas_xb4 = 1e3*(abs(@m.xdut.xcore.xb4.xmc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xb4.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let src_margin_mv = src_xp1
if src_xp2 < src_margin_mv
  let src_margin_mv = src_xp2
end
if src_xp3 < src_margin_mv
  let src_margin_mv = src_xp3
end
if src_xp4 < src_margin_mv
  let src_margin_mv = src_xp4
end
if src_xp5 < src_margin_mv
  let src_margin_mv = src_xp5
end
if src_xp6 < src_margin_mv
  let src_margin_mv = src_xp6
end
if src_xp7 < src_margin_mv
  let src_margin_mv = src_xp7
end
if src_xp8 < src_margin_mv
  let src_margin_mv = src_xp8
end
if src_xp9 < src_margin_mv
  let src_margin_mv = src_xp9
end
if src_xp10 < src_margin_mv
  let src_margin_mv = src_xp10
end
if src_xc1 < src_margin_mv
  let src_margin_mv = src_xc1
end
if src_xc2 < src_margin_mv
  let src_margin_mv = src_xc2
end
if src_xb1 < src_margin_mv
  let src_margin_mv = src_xb1
end
if src_xb2 < src_margin_mv
  let src_margin_mv = src_xb2
end
if src_xb4 < src_margin_mv
  let src_margin_mv = src_xb4
end
let cas_margin_mv = cas_xp1
if cas_xp2 < cas_margin_mv
  let cas_margin_mv = cas_xp2
end
if cas_xp3 < cas_margin_mv
  let cas_margin_mv = cas_xp3
end
if cas_xp4 < cas_margin_mv
  let cas_margin_mv = cas_xp4
end
if cas_xp5 < cas_margin_mv
  let cas_margin_mv = cas_xp5
end
if cas_xp6 < cas_margin_mv
  let cas_margin_mv = cas_xp6
end
if cas_xp7 < cas_margin_mv
  let cas_margin_mv = cas_xp7
end
if cas_xp8 < cas_margin_mv
  let cas_margin_mv = cas_xp8
end
if cas_xp9 < cas_margin_mv
  let cas_margin_mv = cas_xp9
end
if cas_xp10 < cas_margin_mv
  let cas_margin_mv = cas_xp10
end
if cas_xc1 < cas_margin_mv
  let cas_margin_mv = cas_xc1
end
if cas_xc2 < cas_margin_mv
  let cas_margin_mv = cas_xc2
end
if cas_xb1 < cas_margin_mv
  let cas_margin_mv = cas_xb1
end
if cas_xb2 < cas_margin_mv
  let cas_margin_mv = cas_xb2
end
if cas_xb4 < cas_margin_mv
  let cas_margin_mv = cas_xb4
end
let ic_ua = 1e6*abs(@m.xdut.xcore.xc1.xms.msky130_fd_pr__pfet_01v8_lvt[id])
let vcp_v = v(xdut.VCP)
print src_margin_mv cas_margin_mv ic_ua vcp_v
.endc
.end
