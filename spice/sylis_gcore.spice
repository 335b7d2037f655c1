.subckt sylis_gcore VDD VSS SENSE_R SENSE_C PD CODE0 CODE1 CODE2 PHASE LCLK DEC BIASOK

* reference and threshold, the threshold above the ground pad
xbias VDD VSS PD IB_PRE IB_ST2 IB_DAC BIASOK sylis_bias
xdac VDD VSS PD SENSE_R SENSE_C CODE0 CODE1 CODE2 IB_DAC VTHG SNC sylis_gdac

* phase generator
xphase VDD VSS PHASE LCLK AZ1 AZ1_B AZ2 AZ2_B SAZ_B CMP_B LCLK_L sylis_phase

* comparator chain, pmos input pairs
xpre VDD VSS PD SENSE_R VTHG SNC IB_PRE AZ1 AZ1_B SAZ_B CMP_B PRE_P PRE_N sylis_gpreamp
xst2 VDD VSS PD PRE_P PRE_N IB_ST2 AZ2 AZ2_B LAT_P LAT_N sylis_gstage2
xlatch VDD VSS LAT_P LAT_N LCLK_L DEC sylis_latch

* wiring between blocks, as in sylis_core
cw_ibpre IB_PRE VSS 8f
cw_ibst2 IB_ST2 VSS 8f
cw_ibdac IB_DAC VSS 6f
cw_vthg VTHG VSS 4f
cw_snc SNC VSS 4f
cw_prep PRE_P VSS 3f
cw_pren PRE_N VSS 3f
cw_latp LAT_P VSS 2f
cw_latn LAT_N VSS 2f
cw_az1 AZ1 VSS 6f
cw_az1b AZ1_B VSS 6f
cw_az2 AZ2 VSS 6f
cw_az2b AZ2_B VSS 6f
cw_saz SAZ_B VSS 6f
cw_cmp CMP_B VSS 6f
cw_lclk LCLK_L VSS 4f
cw_dec DEC VSS 4f
cw_biasok BIASOK VSS 4f
.ends sylis_gcore
