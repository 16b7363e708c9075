# knit-rail sequencer constraints

# Times in ns, capacitances in pF, as in the kit's Liberty
set clk_period 2.5

# Clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_input_transition 0.1 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every cell and net delay by 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Macro-side outputs
set macro_outputs [get_ports {ROW[*] RWL_EN WWL_EN PRE_N SAE WDATA[*] SLEEP WL_HOLD}]

# Load the column inputs with the extracted column's pin capacitance at tt, 16 columns on
# PRE_N and SAE and one on each WDATA bit (signoff sim signoff/knit_column.toml pins --corner tt:
# SAE 11.96 fF and WDATA 4.12 fF on commit 2349d2e, PRE_N 5.97 fF on commit 111d5ed, where PRE_N
# also gates the foot of the write driver's pull-down)
set_load 0.19136 [get_ports SAE]
set_load 0.09552 [get_ports PRE_N]
set_load 0.00412 [get_ports {WDATA[*]}]

# Load the decoder and footer inputs with their schematics' switching capacitance at tt,
# 1.20 V and 27 C (make flow-pins on the netlists of commit 2349d2e; WWL_EN and WL_HOLD again on
# commit 8d50921, where WWL_EN drives the write feet directly and the write header is 80 um)
set_load 0.04715 [get_ports {ROW[0]}]
set_load 0.04387 [get_ports {ROW[1]}]
set_load 0.04715 [get_ports {ROW[2]}]
set_load 0.04386 [get_ports {ROW[3]}]
set_load 0.04205 [get_ports RWL_EN]
set_load 0.12665 [get_ports WWL_EN]
set_load 0.66610 [get_ports WL_HOLD]
set_load 0.01403 [get_ports SLEEP]

# Hold every macro-side output within 0.9 ns of the CLK port edge, so a non-negative setup slack
# bounds the routed clock-to-output. The transistor benches launch the lines from a kit-cell copy
# of the routed path to the slowest register output (benches/launch.inc, with this routing's net
# loads) and simulate an output cell after it.
set_output_delay [expr {$clk_period - 0.9}] -max -clock CLK $macro_outputs
set_output_delay 0.0 -min -clock CLK $macro_outputs

# Give SLEEP and WL_HOLD two periods. They change only on power-down entry and during wake-up,
# where the next event that depends on them is at least two periods later (WL_HOLD falls at W2,
# READY rises after W6).
set_multicycle_path 2 -setup -to [get_ports {SLEEP WL_HOLD}]
set_multicycle_path 1 -hold -to [get_ports {SLEEP WL_HOLD}]

# Host ports
set host_inputs [get_ports {REQ WE ADDR[*] DIN[*] SLEEP_REQ}]
set host_outputs [get_ports {DOUT[*] READY ASLEEP}]

# Give the host 1.0 ns from the edge to its inputs and 1.0 ns of setup on our outputs, driven
# by a buffer and loaded by one gate input (sg13g2_buf_1, pin A at the fast corner, the largest)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $host_inputs
set_input_delay 1.0 -max -clock CLK $host_inputs
set_input_delay 0.0 -min -clock CLK $host_inputs
set_load 0.00245 $host_outputs
set_output_delay 1.0 -max -clock CLK $host_outputs
set_output_delay 0.0 -min -clock CLK $host_outputs

# SENSE
# SENSE is valid at most 5.0 ns after the read edge (the read access limit), changes no sooner
# than the phase-2 edge that raises SAE, and is captured on the edge that ends phase 3, three
# periods after the read edge. The NAND SR latch of each column drives it.
set sense [get_ports {SENSE[*]}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $sense
set_input_delay 5.0 -max -clock CLK $sense
set_input_delay $clk_period -min -clock CLK $sense
set_multicycle_path 3 -setup -from $sense
set_multicycle_path 2 -hold -from $sense

# Reset
# RST_N is asynchronous and only clears the two-stage synchroniser, so it keeps a one-period
# bound and no hold check
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports RST_N]
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
