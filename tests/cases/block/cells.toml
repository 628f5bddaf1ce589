[library]
cells = ["ux_dff_tg_1", "ux_clkbuf_4", "ux_dff_hard_1", "ux_sync2_1"]
