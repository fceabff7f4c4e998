* ==============================================================================
* godet_analog.spice -- the four-band bank, analog top
* ==============================================================================

.subckt godet_analog VDDA VSSA VIN VPTAT VOUT W0_3 W0_2 W0_1 W0_0 W1_3 W1_2
+ W1_1 W1_0 W2_3 W2_2 W2_1 W2_0 W3_3 W3_2 W3_1 W3_0 TRIM19 TRIM18 TRIM17
+ TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL3 SEL2 SEL1 SEL0 REP_RST REP_CHG
+ REP_HALF CMP_CLK CMP_EN CMP_OUT

* reference, comparator, summing path
xref  VDDA VSSA VPTAT vcm vmid iband0 iband1 iband2 iband3 imul0 imul1 imul2 imul3
+     irgc itia icmp godet_ref
xcmp  vrep VPTAT CMP_CLK CMP_EN icmp CMP_OUT VDDA VSSA godet_comp
xrgc  sum tia_in irgc VDDA VSSA godet_rgc
xtia  tia_in VOUT vmid itia VDDA VSSA godet_tia

* bands; each multiplier's inputs are crossed because the C4 stage inverts at its centre
xband0 VIN vcm iband0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL0 REP_HALF REP_RST REP_CHG SEL0 vrep vc4_0
+       VDDA VSSA godet_band
xmult0 vcm vc4_0 W0_3 W0_2 W0_1 W0_0 imul0 sum VDDA VSSA godet_mult
xband1 VIN vcm iband1 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 SEL1 REP_HALF REP_RST REP_CHG SEL1 vrep vc4_1
+       VDDA VSSA godet_band
xmult1 vcm vc4_1 W1_3 W1_2 W1_1 W1_0 imul1 sum VDDA VSSA godet_mult
xband2 VIN vcm iband2 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 SEL2 REP_HALF REP_RST REP_CHG SEL2 vrep vc4_2
+       VDDA VSSA godet_band
xmult2 vcm vc4_2 W2_3 W2_2 W2_1 W2_0 imul2 sum VDDA VSSA godet_mult
xband3 VIN vcm iband3 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 SEL3 REP_HALF REP_RST REP_CHG SEL3 vrep vc4_3
+       VDDA VSSA godet_band
xmult3 vcm vc4_3 W3_3 W3_2 W3_1 W3_0 imul3 sum VDDA VSSA godet_mult

* summing-node wire across the four multipliers
cwsum sum VSSA 50f
.ends godet_analog
