rtl/pll_pkg.sv
rtl/pll_sync.sv
rtl/pll_sync_word.sv
rtl/pll_reset_sync.sv
rtl/mash111.sv
rtl/dad_codes.sv
rtl/pll_div.sv
rtl/gain_trim.sv
rtl/pll_regs.sv
rtl/pll_votes.sv
rtl/pll_search.sv
rtl/pll_seq.sv
rtl/pll_ctrl.sv
