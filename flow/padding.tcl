# ==============================================================================
# padding.tcl : tie cell padding before legalisation
# ==============================================================================
# A conb_1 placed against some neighbours breaks npc.2 in the layout, so every tie cell
# keeps one free site on each side. Padding is not kept in the database, so each step
# that legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
