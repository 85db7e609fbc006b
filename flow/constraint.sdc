# ---------------------------------------------------------------------------
# constraint.sdc  serial interface timing of ppf_ctrl
# ---------------------------------------------------------------------------

current_design ppf_ctrl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clk_period 100.0

create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty -setup 0.25 [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]

# ---------------------------------------------------------------------------
# Drive, load and derate
# ---------------------------------------------------------------------------

set_input_transition 0.5  [all_inputs]
set_load             0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The tester drives sdi, csn and rst_n from the falling edge of sclk, half a
# period ahead of the rising edge that samples them (SPI mode 0). csn and
# rst_n reach the flops' asynchronous clears, so their release is timed as
# recovery and removal against both edges.
set control_inputs [get_ports {sdi csn rst_n}]

set_input_delay -clock sclk -clock_fall -max 20.0 $control_inputs
set_input_delay -clock sclk -clock_fall -min 1.0  $control_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# sdo is launched on the falling edge and sampled by the tester on the next
# rising one.
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0  [get_ports sdo]

# swap, sel, trim and band_en set the analog switches, which must settle
# within the period.
set switch_outputs [get_ports {swap sel[*] trim[*] band_en[*]}]

set_output_delay -clock sclk -max 20.0 $switch_outputs
set_output_delay -clock sclk -min 0.0  $switch_outputs
