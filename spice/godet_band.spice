* ==============================================================================
* godet_band.spice -- one equalizer band: C4, trim DAC, replica
* ==============================================================================

.subckt godet_band VIN VCM IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF REP_RST REP_CHG
+ SEL VREP VOUT VDDA VSSA
xc4   VIN VOUT VCM TAIL IFB VCAS VDDA VSSA godet_c4
xdac  VDDA VSSA IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF TAIL IFB IREP VCAS godet_trim_dac
xrep  VDDA VSSA IREP REP_RST REP_CHG SEL VREP godet_replica
.ends
