# The rings and dividers must be routed exactly as generated, so the resizer
# may not size, buffer, clone or remove any cell or net.
set_dont_touch [get_nets *]

# Global connection skips cells marked do not touch, so the supplies are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
