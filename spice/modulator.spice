* Tisma modulator macro

.include $ROOT/spice/capacitors.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/build/rtl/sequencer.spice

* ANALOG CORE
* Everything but the sequencer, so that the modulator bench can run the sequencer in Icarus.
.subckt modulator_core INP INN VREF VWB IBIAS CLK D PDA PDAB EN RST RSTB VDDA VSSA VDDD VSSD

* CLOCKS AND BIAS
xclockgen CLK EN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB SHARE SHAREB STROBE VDDD VSSD clockgen
xbias IBIAS PDA PDAB VREF BIAS1 BIAS2 VCMI1 VCMI2 VCMO VDDA VSSA bias

* INPUT SAMPLER
xsampler INP INN TOP1P TOP1N VWB PHI1 VDDA VSSA sampler

* STAGE 1
* The P path enters OTA1 at INN and its Ci1 returns from OUTP, so both integrators are non-inverting.
xcs1p BOT1P TOP1P cs1_array
xcs1n BOT1N TOP1N cs1_array
xswitches1 BOT1P BOT1N VG1P VG1N VCMI1 PHI1E PHI1EB PHI2E PHI2EB VDDA VSSA stage1_switches
xota1 VG1N VG1P O1P O1N VCMO VCMI1 PHI1 PHI1B PHI2 PHI2B RST RSTB BIAS1 PDA PDAB VDDA VSSA ota1
xci1p VG1P O1P ci1_array
xci1n VG1N O1N ci1_array

* STAGE 2
xswitches2 O1P O1N TOP2P TOP2N BOT2P BOT2N VG2P VG2N VCMI2 PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB
+ VDDA VSSA stage2_switches
xcs2p BOT2P TOP2P cs2_array
xcs2n BOT2N TOP2N cs2_array
xcd2p BOT2P DAC2P cd2_array
xcd2n BOT2N DAC2N cd2_array
xota2 VG2N VG2P O2P O2N VCMO VCMI2 PHI1 PHI1B PHI2 PHI2B RST RSTB BIAS2 PDA PDAB VDDA VSSA ota2
xci2p VG2P O2P ci2_array
xci2n VG2N O2N ci2_array

* QUANTIZER AND FEEDBACK
xcomparator O2P O2N STROBE D DB VDDD VSSD comparator
xdac D DB PHI1 PHI2 PHI2B SHARE SHAREB VREF TOP1P TOP1N DAC2P DAC2N VDDA VSSA dac

* WIRE LOAD ESTIMATES
cwl_top1p TOP1P VSSA 80f
cwl_top1n TOP1N VSSA 80f
cwl_bot1p BOT1P VSSA 20f
cwl_bot1n BOT1N VSSA 20f
cwl_vg1p VG1P VSSA 20f
cwl_vg1n VG1N VSSA 20f
cwl_o1p O1P VSSA 60f
cwl_o1n O1N VSSA 60f
cwl_top2p TOP2P VSSA 15f
cwl_top2n TOP2N VSSA 15f
cwl_dac2p DAC2P VSSA 10f
cwl_dac2n DAC2N VSSA 10f
cwl_bot2p BOT2P VSSA 10f
cwl_bot2n BOT2N VSSA 10f
cwl_vg2p VG2P VSSA 10f
cwl_vg2n VG2N VSSA 10f
cwl_o2p O2P VSSA 30f
cwl_o2n O2N VSSA 30f
cwl_d D VSSD 20f
cwl_db DB VSSD 20f
cwl_phi1 PHI1 VSSD 100f
cwl_phi1b PHI1B VSSD 100f
cwl_phi1e PHI1E VSSD 100f
cwl_phi1eb PHI1EB VSSD 100f
cwl_phi2 PHI2 VSSD 100f
cwl_phi2b PHI2B VSSD 100f
cwl_phi2e PHI2E VSSD 100f
cwl_phi2eb PHI2EB VSSD 100f
cwl_share SHARE VSSD 50f
cwl_shareb SHAREB VSSD 50f
cwl_strobe STROBE VSSD 30f
.ends modulator_core

* MACRO
.subckt modulator INP INN VREF VWB IBIAS CLK PD READY BS VDDA VSSA VDDD VSSD
xsequencer CLK PD D READY BS PDA PDAB EN RST RSTB VDDD VSSD sequencer
xcore INP INN VREF VWB IBIAS CLK D PDA PDAB EN RST RSTB VDDA VSSA VDDD VSSD modulator_core
.ends modulator
