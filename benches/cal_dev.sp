cal_dev -- godet_cal through d_cosim against the comparator and one replica
* ==============================================================================
* cal_dev.sp -- calibration logic linked to the comparator and replica
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 30.517578u
.param edge   = 20n
.param ten    = 100u
.param iunit  = 75p

* The latch regenerates in tens of ns. With reltol at 1e-3 and a coarse step
* its decisions within a few mV came out at random, so keep 1e-4.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vlog  vbench 0 {vdd}

vclk  clk_src 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk  clk_src clk_pin 1k
vrstn rstn_src 0 pwl(0 0 20u 0 {20u+edge} {vddd})
rrstn rstn_src rstn_pin 1k
ven   en_src 0 pwl(0 0 {ten} 0 {ten+edge} {vddd})
ren   en_src en_pin 1k

bpt   ptat_src 0 v = 0.4 * (temper + 273.15) / 300.15
rpt   ptat_src vptat 10k

* ------------------------------------------------------------------------------
* Logic: bridges, Icarus, bridges
* ------------------------------------------------------------------------------

* in_low equals in_high so no X reaches the Verilog
.model to_logic_d adc_bridge in_low={vddd/2} in_high={vddd/2}
.model to_logic_a adc_bridge in_low={vdd/2}  in_high={vdd/2}
.model to_analog  dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model cal_logic  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/godet_cal_cosim.vvp"]

aclk [clk_pin rstn_pin en_pin] [clk_d rstn_d en_d] to_logic_d
acmp [cmp_out] [cmp_d] to_logic_a

acal [clk_d rstn_d en_d cmp_d]
+    [t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+     s3 s2 s1 s0 rep_rst_d rep_chg_d rep_half_d cmp_clk_d cmp_en_d cal_done_d]
+    cal_logic

aout [t4 t3 t2 t1 t0 s3 s2 s1 s0 rep_rst_d rep_chg_d rep_half_d cmp_clk_d cmp_en_d cal_done_d
+     t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5]
+    [l_t4 l_t3 l_t2 l_t1 l_t0 l_s3 l_s2 l_s1 l_s0 l_rst l_chg l_half l_clk l_en cal_done
+     trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5]
+    to_analog

* ------------------------------------------------------------------------------
* Rebuffered on VDDA at the analog boundary
* ------------------------------------------------------------------------------

xb_t4   l_t4  0 0 vdda vdda trim4    sky130_fd_sc_hd__buf_2
xb_t3   l_t3  0 0 vdda vdda trim3    sky130_fd_sc_hd__buf_2
xb_t2   l_t2  0 0 vdda vdda trim2    sky130_fd_sc_hd__buf_2
xb_t1   l_t1  0 0 vdda vdda trim1    sky130_fd_sc_hd__buf_2
xb_t0   l_t0  0 0 vdda vdda trim0    sky130_fd_sc_hd__buf_2
xb_s3   l_s3  0 0 vdda vdda sel3     sky130_fd_sc_hd__buf_2
xb_s2   l_s2  0 0 vdda vdda sel2     sky130_fd_sc_hd__buf_2
xb_s1   l_s1  0 0 vdda vdda sel1     sky130_fd_sc_hd__buf_2
xb_s0   l_s0  0 0 vdda vdda sel0     sky130_fd_sc_hd__buf_2
xb_rst  l_rst 0 0 vdda vdda rep_rst  sky130_fd_sc_hd__buf_2
xb_chg  l_chg 0 0 vdda vdda rep_chg  sky130_fd_sc_hd__buf_2
xb_half l_half 0 0 vdda vdda rep_half sky130_fd_sc_hd__buf_2
xb_clk  l_clk 0 0 vdda vdda cmp_clk  sky130_fd_sc_hd__buf_2
xb_en   l_en  0 0 vdda vdda cmp_en   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Stand-in for band 0's replica array: Iu x (30 + D + 1/2 - REP_HALF/2)
* ------------------------------------------------------------------------------

iu    ubias 0 {iunit}
xmud  ubias ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuk  irep  ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
xmuh  uhalf ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh   irep rep_half uhalf vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4   trim4 0 0 vdda vdda tb4 sky130_fd_sc_hd__inv_1
xi3   trim3 0 0 vdda vdda tb3 sky130_fd_sc_hd__inv_1
xi2   trim2 0 0 vdda vdda tb2 sky130_fd_sc_hd__inv_1
xi1   trim1 0 0 vdda vdda tb1 sky130_fd_sc_hd__inv_1
xi0   trim0 0 0 vdda vdda tb0 sky130_fd_sc_hd__inv_1
xmu4  u4 ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xmu3  u3 ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xmu2  u2 ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xmu1  u1 ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmu0  u0 ubias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xs4   irep tb4 u4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3   irep tb3 u3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2   irep tb2 u2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1   irep tb1 u1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0   irep tb0 u0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdac  irep 0 50f

* ------------------------------------------------------------------------------
* ICMP sink from the reference
* ------------------------------------------------------------------------------

icmp  vbench nbias 0.25u
xmnb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno  ibias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Comparator and the four replicas on VREP (only band 0 has current)
* ------------------------------------------------------------------------------

xcomp vrep vptat cmp_clk cmp_en ibias cmp_out vdda 0 godet_comp
xrep0 vdda 0 irep  rep_rst rep_chg sel0 vrep godet_replica
xrep1 vdda 0 irep1 rep_rst rep_chg sel1 vrep godet_replica
xrep2 vdda 0 irep2 rep_rst rep_chg sel2 vrep godet_replica
xrep3 vdda 0 irep3 rep_rst rep_chg sel3 vrep godet_replica
cbuf  cmp_out 0 5f

.control
set num_threads=1
save v(vrep) v(vptat) v(cmp_clk) v(cmp_out) v(cal_done) v(en_pin) v(vdda) v(vddd)
+    v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim9) v(trim14) v(trim19)
tran 1u 4.8m
let half_a = v(vdda)[0] / 2
let half_d = v(vddd)[0] / 2

* band 0 trial decisions against the replica voltage at each strobe
let agree = 0
let k = 1
while k le 5
  meas tran tstrobe when v(cmp_clk)=$&half_a rise=$&k
  meas tran vrep_at find v(vrep) at=$&tstrobe
  meas tran vpt_at find v(vptat) at=$&tstrobe
  let tsample = tstrobe + 15u
  meas tran out_at find v(cmp_out) at=$&tsample
  let above = vrep_at gt vpt_at
  let said = out_at gt half_a
  if above eq said
    let agree = agree + 1
  end
  let margin_mv = (vrep_at - vpt_at) * 1000
  echo "strobe $&k margin_mv $&margin_mv out $&said"
  let k = k + 1
end

meas tran ten when v(en_pin)=$&half_d rise=1
meas tran tdone when v(cal_done)=$&half_d rise=1
let cal_done_ms = (tdone - ten) * 1000
let code0 = 0
let weight = 16
foreach bit trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=4.79m
  let code0 = code0 + weight * (level gt half_a)
  let weight = weight / 2
end
print agree cal_done_ms code0
.endc

.end
