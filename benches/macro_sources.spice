* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* REFERENCES AND BIAS
* VREF and the bias pin come from their own sources, so neither counts in supply current.
vrefsrc vref_s 0 {vref}
rref vref_s vref 2
* Decoupling at the VREF pin; without it the node's 80 fs time constant stalls the time step.
cref vref 0 1n
vwbsrc vwb_s 0 {vdd - 0.2}
rwb vwb_s vwb 10
ibias 0 ibias 10u

* MACRO
xdut inp inn vref vwb ibias clk pd ready bs vdda vssa vddd vssd modulator
cwl_bs bs 0 100f
cwl_ready ready 0 100f
