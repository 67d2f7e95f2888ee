read_liberty $::env(BUSARC_LIBERTY)
read_verilog $::env(BUSARC_NETLIST)
link_design $::env(BUSARC_TOP)
read_sdc $::env(BUSARC_SDC)
check_setup -verbose

# ALL PATHS
report_checks -path_delay min_max -group_path_count 100 -format end -digits 6

# LOAD OF THE OBSERVED NET
set net [get_nets $::env(BUSARC_OBSERVED_NET)]
puts "busarc net [get_full_name $net]"
foreach pin [get_pins -of_objects $net] {
    set cell [get_cells -of_objects $pin]
    puts "busarc pin [get_full_name $pin] [get_property $pin direction] [get_property $cell ref_name] [get_property $pin lib_pin_name]"
}
foreach port [get_ports -quiet -of_objects $net] {
    puts "busarc port [get_full_name $port] [get_property $port direction]"
}

# CLOCK TO OUTPUT OF ITS DRIVER
set driver [get_pins -of_objects $net -filter "direction == output"]
set register [get_full_name [get_cells -of_objects $driver]]
set clock [get_pins $register/$::env(BUSARC_CLOCK_PIN)]
foreach edge {rise fall} {
    puts "busarc arc $edge"
    report_checks -path_delay max -from $clock -${edge}_through $driver -fields {slew cap input_pins} -digits 6
}
puts "busarc end"
