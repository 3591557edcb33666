# column control delays

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(LOGIC_OUT)/column_control.v
link_design column_control

# Write typical delays without wire loads
write_sdf -include_typ -no_timestamp -digits 4 $::env(LOGIC_OUT)/column_control.sta.sdf
