# licspine_ctrl on asap7 (ps, fF)
current_design licspine_ctrl

set ref_period 3200
set pclk_period 10000
# The ring's fastest band divided by 12 (9.67 GHz at ff) gives 806 MHz during a search
set div_period 1200

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# The synchronisers and the held buses need no more than one destination cycle, so every
# crossing keeps that bound and drops its hold check.
foreach from {ref_clk pclk div_clk} {
  foreach to {ref_clk pclk div_clk} {
    if {$from eq $to} {
      continue
    }
    set to_period [get_property [get_clocks $to] period]
    set_max_delay -ignore_clock_latency $to_period -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# asynchronous reset
set_false_path -from [get_ports presetn]

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max [expr {0.2 * $pclk_period}] $apb_inputs
set_input_delay -clock pclk -min 0 $apb_inputs
set_output_delay -clock pclk [expr {0.2 * $pclk_period}] [get_ports {prdata[*] pready pslverr en lol lor}]

# detector flags
# early and wide change 1.6 ns after the reference edge and are sampled on the next one.
set_input_delay -clock ref_clk 1600 [get_ports {early wide}]
set_input_delay -clock div_clk [expr {0.2 * $div_period}] [get_ports bound]

# analog controls
set_output_delay -clock ref_clk [expr {0.2 * $ref_period}] \
  [get_ports {band[*] trim[*] nsel[*] injen track preset lock}]

# release window
# The fall of rst must reach the mux 0 to 40 ps after the reference edge that launches it.
# Both checks sit on that same edge (setup multicycle 0, hold -1), so the tree, the flop
# and the route must all fit inside the window.
set_output_delay -clock ref_clk -max -40 [get_ports rst]
set_output_delay -clock ref_clk -min 0 [get_ports rst]
set_multicycle_path -setup 0 -fall_to [get_ports rst]
set_multicycle_path -hold -1 -fall_to [get_ports rst]
