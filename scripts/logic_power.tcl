# Logic core power

foreach name {LOGIC_LIBERTY LOGIC_NETLIST LOGIC_FREF} {
  if { ![info exists ::env($name)] } {
    puts "logic power: $name is not set"
    exit 1
  }
}
set liberty $::env(LOGIC_LIBERTY)
set netlist $::env(LOGIC_NETLIST)
set fref $::env(LOGIC_FREF)

# Read the cells and the mapped netlist
read_liberty $liberty
read_verilog $netlist
link_design mdll_logic

# Create the run's clocks
# The Liberty time unit is 1 ns, div8 runs at 8 * fref / 8 and div32 at 8 * fref / 32.
set ref_period [expr {1e9 / $fref}]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div8 -period $ref_period [get_ports div8]
create_clock -name div32 -period [expr {4 * $ref_period}] [get_ports div32]
set_clock_groups -asynchronous -group ref_clk -group div8 -group div32

# Set the bench's edges and loads
set_input_transition 0.1 [all_inputs]
set_load [get_property [get_lib_pins sky130_fd_sc_hd__buf_2/A] capacitance] [all_outputs]

# Set input activity per reference cycle
# Reset holds still through a run, and the register port falls quiet once the
# preset is written, so they get no activity. The sampler's bb dithers once
# locked, so it changes about every other frame.
set_power_activity -input -activity 0.1
set_power_activity -input_ports rst_n -activity 0 -duty 1
set_power_activity -input_ports {reg_clk reg_en reg_we reg_addr[*] reg_wdata[*]} -activity 0 -duty 0
set_power_activity -input_ports bb -activity 0.5

# Report the total
puts "logic power: liberty [file tail $liberty], ref_clk and div8 [format %.3f [expr {$fref / 1e6}]] MHz, div32 [format %.3f [expr {$fref / 4e6}]] MHz"
report_power -digits 6
