current_design shuttle_core

# Each ring is a combinational loop by design. Breaking it at the enable gate's loop input
# leaves timing analysis no loop to cut at a place of its own choosing.
set_disable_timing -from B -to Y [get_cells *_enable]
