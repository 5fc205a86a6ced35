"""One module a cell: its devices, nets and pins."""

CELLS = ("inv_1", "tap_1", "fill_1", "fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1", "buf_2", "tiehi_1", "tielo_1")
PHYSICAL = ("tap_1", "fill_1")  # no devices by design
MODELLED = ("inv_1", "tap_1", "fill_1", "fa_cvsl_1", "fa_lscvsl_1", "fa_mirror_1", "buf_2", "tiehi_1",
            "tielo_1")  # cells with Liberty and Verilog views
