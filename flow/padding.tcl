# The tie cell beside some cells breaks npc.2 in the GDS, so it keeps one site clear on each side
# at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
