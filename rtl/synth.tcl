yosys -import

set liberty $::env(STDCELL_LIB)

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $liberty
check -assert
file mkdir build/rtl
write_verilog -noattr -noexpr build/rtl/sequencer.v
