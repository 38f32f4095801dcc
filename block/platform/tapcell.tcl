cut_rows -endcap_master obc_tap -halo_width_x 0 -halo_width_y 0
tapcell -distance 20 -tapcell_master obc_tap -endcap_master obc_tap
