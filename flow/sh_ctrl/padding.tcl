# the detailed placer keeps master padding over the -global value set later
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
