# string.Template (tests/test_06_views.py): the test fills in the LEF files and the floorplan's
# figures; a Tcl dollar is written doubled. OpenROAD reads the kit's tech LEF and ours, places the
# two buffers side by side, joins VBN/VBP as special nets and prints the masters and those nets.
read_lef ${tech_lef}
read_lef ${site_lef}
read_lef ${cells_lef}
read_verilog top.v
link_design top
initialize_floorplan -site ${site} -die_area {0 0 ${die_w} ${die_h}} -core_area {0 ${row_y} ${die_w} ${core_top}}
place_inst -name b0 -origin {${b0_x} ${row_y}} -orientation R0 -status FIRM
place_inst -name b1 -origin {${b1_x} ${row_y}} -orientation R0 -status FIRM
foreach n {VPWR VBN VBP} { add_global_connection -net $$n -pin_pattern "^$$n\$$" -power }
add_global_connection -net VGND -pin_pattern {^VGND$$} -ground
global_connect
puts "MASTERS [llength [[ord::get_db] getLibs]] [join [lmap m [[lindex [[ord::get_db] getLibs] end] getMasters] {$$m getName}] ,]"
foreach n {VBN VBP} {
  set net [[ord::get_db_block] findNet $$n]
  puts "NET $$n [$$net getSigType] special=[$$net isSpecial] iterms=[llength [$$net getITerms]]"
}
