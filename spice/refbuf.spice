.subckt refbuf avdd dvdd vss ib ref_in ref_p ref_n
xcore avdd dvdd vss ib ref_in ref_p ref_n refbuf_core
.ends refbuf

.subckt refdiv4 dvdd vss ref_in reset_n clk_logic
xcount dvdd vss ref_in reset_n clk_logic refdiv4_count
.ends refdiv4
