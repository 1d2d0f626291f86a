# Keep the hand-placed loop cells and their nets as written. The delay cells
# are buffers to the resizer, and a buffer or a resize on these nets would
# add to every decision. The comparator outputs and the pointer's clock carry
# more loads than the kit's fanout limit of 8, within the drive of their
# sources.
set loop_cells [get_cells -filter "name =~ *clock_gate.stage*.delay_cell || name =~ *clock_gate.loop_*" *]
set_dont_touch $loop_cells
set_dont_touch [get_nets -of_objects [get_pins -of_objects $loop_cells]]

