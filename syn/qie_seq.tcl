# ------------------------------------------------------------------------------
# qie_seq.tcl   sequencer synthesis to sg13g2 standard cells
# ------------------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_slang rtl/qie_seq.sv
hierarchy -check -top qie_seq

synth -top qie_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr build/seq/qie_seq.v
write_json build/seq/qie_seq.json
