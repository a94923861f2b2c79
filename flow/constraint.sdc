# rx_digital timing, in ps and fF as the ASAP7 libraries are

current_design rx_digital

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name clk_1g -period 1000 [get_ports clk_1g]

# clk_count is VCO/16 and is timed at the fastest band of the characterised tables:
# band 15 at the top of the DAC range reaches 9.347 GHz at ff and 5.652 GHz at ss
# (scripts/characterise.py at ff and ss by hand on this design's transistors), and
# 16 / 9.347 GHz is 1711.7 ps, taken down to 1710.
create_clock -name clk_count -period 1710 [get_ports clk_count]
set_clock_uncertainty 20 [all_clocks]

# every crossing is synchronised in the RTL
set_clock_groups -asynchronous -group {ref_clk} -group {clk_1g} -group {clk_count}

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB and burst from the link layer, 20 % of the reference period
set ref_inputs [get_ports {rst_n burst psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 800 -clock ref_clk $ref_inputs
set_input_delay -min 50 -clock ref_clk $ref_inputs
set_output_delay -max 800 -clock ref_clk [get_ports {prdata[*] pready pslverr irq ready}]
set_output_delay -min 0 -clock ref_clk [get_ports {prdata[*] pready pslverr irq ready}]

# codes and controls into the macro, settled well inside a reference cycle
set macro_controls [get_ports {wake preset cal_short gear_at[*] track_force band[*] centre[*] \
  cp_gain[*] trim_*}]
set_output_delay -max 800 -clock ref_clk $macro_controls
set_output_delay -min 0 -clock ref_clk $macro_controls

# deserialiser words, launched by the macro's clk_1g capture
set_input_delay -max 150 -clock clk_1g [get_ports {data[*] edges[*]}]
set_input_delay -min 20 -clock clk_1g [get_ports {data[*] edges[*]}]

# The word changes on the clk_1g edge that takes word_clk low, so a receiver
# clocked on word_clk's rising edge has a whole clk_1g cycle of hold.
#
# word_clk is clk_1g divided by two in u_word's flop, whose output also enables the
# clock gates of the 1:2 word and the checker, so no register inside is clocked by it. The tree builder crashes on a generated clock at a
# divider's own output and the resizer on one at a port that it buffers, so the
# clock is created on the flop's output once the tree is built, and until then
# the word is timed against clk_1g with the same budget.
set word_outputs [get_ports {word[*] word_valid}]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set word_pin [get_pins -of_objects [get_cells {u_word.word_clk*} -filter "ref_name=~DFF*"] \
    -filter "direction==output"]
  if { [llength $word_pin] != 1 } {
    error "word_clk: expected one divider flop with one output"
  }
  create_generated_clock -name word_clk -source [get_ports clk_1g] -divide_by 2 $word_pin
  set_clock_groups -asynchronous -group {ref_clk} -group {clk_1g word_clk} -group {clk_count}
  set word_clock word_clk
} else {
  set word_clock clk_1g
}
set_output_delay -max 100 -clock clk_1g [get_ports word_clk]
set_output_delay -min -100 -clock clk_1g [get_ports word_clk]
set_output_delay -max 100 -clock $word_clock $word_outputs
set_output_delay -min -100 -clock $word_clock $word_outputs
set_multicycle_path -hold 1 -start -from [get_clocks clk_1g] -to $word_outputs

# The checker and the whole word it reads are clocked by word_gclk, which passes
# every other clk_1g edge, so a path between two of their registers has two
# cycles. The checker's outputs go to clk_1g registers in one cycle.
set word_registers [get_cells -regexp -filter "ref_name=~DFF*" {u_word\.word(\[[0-9]+\]|_valid).*|u_checker\..*}]
set_multicycle_path -setup 2 -from $word_registers -to $word_registers
set_multicycle_path -hold 1 -from $word_registers -to $word_registers

set_load 5 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
