# column control synthesis

yosys -import

set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set rtl     $::env(LOGIC_RTL)
set out     $::env(LOGIC_OUT)

# Read and elaborate
read_verilog -sv $rtl
hierarchy -check -top column_control

# Map logic with the latches kept apart
synth -top column_control
dfflibmap -liberty $liberty -dont_use sg13g2_dlhq_1
abc -liberty $liberty
opt_clean

# Flatten and tie off
read_verilog -lib $out/cell_stubs.v
insbuf -buf sg13g2_buf_8 A X column_clock_buffer
setattr -mod -unset keep_hierarchy *
flatten
hierarchy -top column_control
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert

# Name every net and cell
yosys rename -hide w:*.*
yosys rename -enumerate -pattern net_% w:*
yosys rename -enumerate -pattern cell_% c:*
setattr -mod -unset top column_control

# Report and write
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/column_control.v
write_spice -pos VDD -neg VSS $out/column_control.raw.spice
