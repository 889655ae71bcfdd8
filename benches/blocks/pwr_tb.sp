* pwr block testbench
.include ../../build/models/tt.spice
.include ../../spice/pwr.spice
.options abstol=1e-15

* gate lines with their decoupling and the next stage on every output
.subckt line_loads VGP VGC VGO VGN VBP VBN VCP VCN ST_EN ST_EN_B CLAMP AVDD_OK_D CORE_OK_D
cgp VGP 0 20p
cgc VGC 0 20p
cgo VGO 0 20p
cgn VGN 0 20p
cbp VBP 0 20p
cbn VBN 0 20p
ccp VCP 0 20p
ccn VCN 0 20p
cst ST_EN 0 20f
cstb ST_EN_B 0 20f
ccl CLAMP 0 10f
cao AVDD_OK_D 0 5f
cco CORE_OK_D 0 5f
.ends line_loads

* VDDD 1.62 V, VDDA 1.98 V
vdda_dl vdda_dl 0 1.98
vddd_dl vddd_dl 0 1.62
vbias_dl bias_src_dl 0 pwl(0 1.62 2u 1.62 2.001u 0 6u 0 6.001u 1.62)
vstart_dl start_src_dl 0 pwl(0 0 3u 0 3.001u 1.62 8u 1.62 8.001u 0)
vclamp_dl clamp_src_dl 0 pwl(0 0 4u 0 4.001u 1.62 9u 1.62 9.001u 0)
vcore_dl core_src_dl 0 pwl(0 0 10u 0 20u 1.98 30u 0)
rbias_dl bias_src_dl bias_en_dl 1k
rstart_dl start_src_dl startup_en_dl 1k
rclamp_dl clamp_src_dl clamp_n_dl 1k
rcore_dl core_src_dl core_ok_dl 1k
xdut_dl vdda_dl vddd_dl 0 bias_en_dl startup_en_dl clamp_n_dl core_ok_dl avdd_ok_dl core_ok_d_dl
+ st_en_dl st_en_b_dl clamp_dl vgp_dl vgc_dl vgo_dl vgn_dl vbp_dl vbn_dl vcp_dl vcn_dl pwr
xload_dl vgp_dl vgc_dl vgo_dl vgn_dl vbp_dl vbn_dl vcp_dl vcn_dl st_en_dl st_en_b_dl clamp_dl
+ avdd_ok_dl core_ok_d_dl line_loads

* VDDD 1.98 V, VDDA 1.62 V
vdda_al vdda_al 0 1.62
vddd_al vddd_al 0 1.98
vbias_al bias_src_al 0 pwl(0 1.98 2u 1.98 2.001u 0 6u 0 6.001u 1.98)
vstart_al start_src_al 0 pwl(0 0 3u 0 3.001u 1.98 8u 1.98 8.001u 0)
vclamp_al clamp_src_al 0 pwl(0 0 4u 0 4.001u 1.98 9u 1.98 9.001u 0)
vcore_al core_src_al 0 pwl(0 0 10u 0 20u 1.62 30u 0)
rbias_al bias_src_al bias_en_al 1k
rstart_al start_src_al startup_en_al 1k
rclamp_al clamp_src_al clamp_n_al 1k
rcore_al core_src_al core_ok_al 1k
xdut_al vdda_al vddd_al 0 bias_en_al startup_en_al clamp_n_al core_ok_al avdd_ok_al core_ok_d_al
+ st_en_al st_en_b_al clamp_al vgp_al vgc_al vgo_al vgn_al vbp_al vbn_al vcp_al vcn_al pwr
xload_al vgp_al vgc_al vgo_al vgn_al vbp_al vbn_al vcp_al vcn_al st_en_al st_en_b_al clamp_al
+ avdd_ok_al core_ok_d_al line_loads

* power-down, VDDD 1.62 V, VDDA 1.98 V
vdda_pd vdda_pd 0 1.98
vddd_pd vddd_pd 0 1.62
rbias_pd bias_en_pd 0 1k
rstart_pd startup_en_pd 0 1k
rclamp_pd clamp_n_pd 0 1k
rcore_pd core_ok_pd 0 1k
xdut_pd vdda_pd vddd_pd 0 bias_en_pd startup_en_pd clamp_n_pd core_ok_pd avdd_ok_pd core_ok_d_pd
+ st_en_pd st_en_b_pd clamp_pd vgp_pd vgc_pd vgo_pd vgn_pd vbp_pd vbn_pd vcp_pd vcn_pd pwr
xload_pd vgp_pd vgc_pd vgo_pd vgn_pd vbp_pd vbn_pd vcp_pd vcn_pd st_en_pd st_en_b_pd clamp_pd
+ avdd_ok_pd core_ok_d_pd line_loads

* VDDD at 0 V, VDDA 1.98 V
vdda_off vdda_off 0 1.98
vddd_off vddd_off 0 0
rbias_off bias_en_off 0 1k
rstart_off startup_en_off 0 1k
rclamp_off clamp_n_off 0 1k
rcore_off core_ok_off 0 1k
xdut_off vdda_off vddd_off 0 bias_en_off startup_en_off clamp_n_off core_ok_off avdd_ok_off core_ok_d_off
+ st_en_off st_en_b_off clamp_off vgp_off vgc_off vgo_off vgn_off vbp_off vbn_off vcp_off vcn_off pwr
xload_off vgp_off vgc_off vgo_off vgn_off vbp_off vbn_off vcp_off vcn_off st_en_off st_en_b_off clamp_off
+ avdd_ok_off core_ok_d_off line_loads

* VDDA ramp at 0.1 V/us, VDDD 1.8 V
vdda_rp vdda_rp 0 pwl(0 0 1u 0 20.8u 1.98 30u 1.98 49.8u 0)
vddd_rp vddd_rp 0 1.8
rbias_rp bias_en_rp 0 1k
rstart_rp startup_en_rp 0 1k
rclamp_rp clamp_n_rp 0 1k
rcore_rp core_ok_rp 0 1k
xdut_rp vdda_rp vddd_rp 0 bias_en_rp startup_en_rp clamp_n_rp core_ok_rp avdd_ok_rp core_ok_d_rp
+ st_en_rp st_en_b_rp clamp_rp vgp_rp vgc_rp vgo_rp vgn_rp vbp_rp vbn_rp vcp_rp vcn_rp pwr
xload_rp vgp_rp vgc_rp vgo_rp vgn_rp vbp_rp vbn_rp vcp_rp vcn_rp st_en_rp st_en_b_rp clamp_rp
+ avdd_ok_rp core_ok_d_rp line_loads

* switches off with every line held on its far rail, VDDD 1.62 V, VDDA 1.98 V
vdda_lk vdda_lk 0 1.98
vddd_lk vddd_lk 0 1.62
rbias_lk bias_en_lk vddd_lk 1k
rstart_lk startup_en_lk vddd_lk 1k
rclamp_lk clamp_n_lk vddd_lk 1k
rcore_lk core_ok_lk 0 1k
xdut_lk vdda_lk vddd_lk 0 bias_en_lk startup_en_lk clamp_n_lk core_ok_lk avdd_ok_lk core_ok_d_lk
+ st_en_lk st_en_b_lk clamp_lk vgp_lk vgc_lk vgo_lk vgn_lk vbp_lk vbn_lk vcp_lk vcn_lk pwr
xload_lk vgp_lk vgc_lk vgo_lk vgn_lk vbp_lk vbn_lk vcp_lk vcn_lk st_en_lk st_en_b_lk clamp_lk
+ avdd_ok_lk core_ok_d_lk line_loads
vhold_vgp vgp_lk 0 0
vhold_vgc vgc_lk 0 0
vhold_vgo vgo_lk 0 0
vhold_vbp vbp_lk 0 0
vhold_vcn vcn_lk 0 0
vhold_vgn vgn_lk 0 1.98
vhold_vbn vbn_lk 0 1.98
vhold_vcp vcp_lk 0 1.98

* every gate line starts on its far rail, the worst case for pull-in
.ic v(vgp_dl)=0 v(vgc_dl)=0 v(vgo_dl)=0 v(vbp_dl)=0 v(vcn_dl)=0
+ v(vgn_dl)=1.98 v(vbn_dl)=1.98 v(vcp_dl)=1.98
.ic v(vgp_al)=0 v(vgc_al)=0 v(vgo_al)=0 v(vbp_al)=0 v(vcn_al)=0
+ v(vgn_al)=1.62 v(vbn_al)=1.62 v(vcp_al)=1.62
.ic v(vgp_off)=0 v(vgc_off)=0 v(vgo_off)=0 v(vbp_off)=0 v(vcn_off)=0
+ v(vgn_off)=1.98 v(vbn_off)=1.98 v(vcp_off)=1.98

.control
set num_threads=1
tran 10n 60u

* level shifting, both supply orders
foreach case dl al
  if $case eq 'dl'
    let vddd = 1.62
    let vdda = 1.98
  else
    let vddd = 1.98
    let vdda = 1.62
  end
  let mid_d = vddd/2
  let mid_a = vdda/2
  meas tran st_en_high_$case find v(st_en_$case) at=5u
  meas tran st_en_b_low_$case find v(st_en_b_$case) at=5u
  meas tran clamp_low_$case find v(clamp_$case) at=5u
  meas tran st_en_low_$case find v(st_en_$case) at=9.5u
  meas tran st_en_b_high_$case find v(st_en_b_$case) at=9.5u
  meas tran clamp_high_$case find v(clamp_$case) at=9.5u
  meas tran start_rise_$case trig v(startup_en_$case) val=mid_d rise=1 targ v(st_en_$case) val=mid_a rise=1
  meas tran start_fall_$case trig v(startup_en_$case) val=mid_d fall=1 targ v(st_en_$case) val=mid_a fall=1
  meas tran clamp_fall_$case trig v(clamp_n_$case) val=mid_d rise=1 targ v(clamp_$case) val=mid_a fall=1
  meas tran clamp_rise_$case trig v(clamp_n_$case) val=mid_d fall=1 targ v(clamp_$case) val=mid_a rise=1

* pull-in to within 10 mV of the rail after bias_en falls
  let top = vdda - 0.01
  foreach line vgp vgc vgo vbp vcn
    meas tran park_{$line}_$case trig v(bias_en_$case) val=mid_d fall=1 targ v({$line}_$case) val=top rise=1
  end
  foreach line vgn vbn vcp
    meas tran park_{$line}_$case trig v(bias_en_$case) val=mid_d fall=1 targ v({$line}_$case) val=0.01 fall=1
  end

* core_ok thresholds
  meas tran core_ok_rise_$case find v(core_ok_$case) when v(core_ok_d_$case)=mid_d rise=1
  meas tran core_ok_fall_$case find v(core_ok_$case) when v(core_ok_d_$case)=mid_d fall=1
end

* VDDD at 0 V resolves to power-down
meas tran st_en_off find v(st_en_off) at=40u
meas tran st_en_b_off find v(st_en_b_off) at=40u
meas tran clamp_off find v(clamp_off) at=40u
meas tran pmos_lines_off min v(vgp_off) from=40u to=60u
meas tran vcn_off min v(vcn_off) from=40u to=60u
meas tran nmos_lines_off max v(vgn_off) from=40u to=60u
meas tran vcp_off max v(vcp_off) from=40u to=60u

* avdd_ok thresholds on the VDDA ramp
meas tran avdd_ok_rise find v(vdda_rp) when v(avdd_ok_rp)=0.9 rise=1
meas tran avdd_ok_fall find v(vdda_rp) when v(avdd_ok_rp)=0.9 fall=1
meas tran st_en_ramp_max max v(st_en_rp) from=1u to=50u
meas tran clamp_ramp find v(clamp_rp) at=25u

* settled VDDA current and switch leakage
meas tran idda_powerdown avg i(vdda_pd) from=40u to=60u
meas tran idda_vddd_off avg i(vdda_off) from=40u to=60u
meas tran idda_enabled avg i(vdda_lk) from=40u to=60u
foreach line vgp vgc vgo vbp vcn vgn vbn vcp
  meas tran leak_$line avg i(vhold_$line) from=40u to=60u
end

* summary
let park_worst_ns = 0
foreach case dl al
  foreach line vgp vgc vgo vbp vcn vgn vbn vcp
    let park = park_{$line}_$case*1e9
    if park > park_worst_ns
      let park_worst_ns = park
    end
  end
end
let leak_worst_pa = 0
foreach line vgp vgc vgo vbp vcn vgn vbn vcp
  let leak = abs(leak_$line)*1e12
  if leak > leak_worst_pa
    let leak_worst_pa = leak
  end
end
let idda_powerdown_na = -idda_powerdown*1e9
let idda_vddd_off_na = -idda_vddd_off*1e9
let idda_enabled_na = -idda_enabled*1e9
echo
print avdd_ok_rise avdd_ok_fall park_worst_ns leak_worst_pa
print idda_powerdown_na idda_vddd_off_na idda_enabled_na
.endc
.end
