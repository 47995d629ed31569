* SUPPLIES
* A deck that sets ramp_from=0 starts every source here at 0 V and ramps it
* over 20 ns, so that its operating point is the one with everything off:
* ngspice found none for the whole macro with its transistor sequencer at
* ss_cold. The modulator bench sets ramp_from=1, and these are constant.
vdda vdda 0 PWL(0 {ramp_from * vdd} 20n {vdd})
vddd vddd 0 PWL(0 {ramp_from * vdd} 20n {vdd})
vssa vssa 0 0
vssd vssd 0 0

* REFERENCES AND BIAS
* VREF and the bias pin come from their own sources, so neither counts in supply current.
vrefsrc vref_s 0 PWL(0 {ramp_from * vref} 20n {vref})
rref vref_s vref 2
* Decoupling at the VREF pin; without it the node's 80 fs time constant stalls the time step.
cref vref 0 1n
vwbsrc vwb_s 0 PWL(0 {ramp_from * (vdd - 0.2)} 20n {vdd - 0.2})
rwb vwb_s vwb 10
ibias 0 ibias PWL(0 {ramp_from * 10u} 20n 10u)

* MACRO
xdut inp inn vref vwb ibias clk pd ready bs vdda vssa vddd vssd modulator
cwl_bs bs 0 100f
cwl_ready ready 0 100f
