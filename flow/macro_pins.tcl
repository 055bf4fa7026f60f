# provisional figures, to be replaced by the measured ones
# rf16x16 pin timing in ns and the CLK pin load in fF, at ss and ff
array set macro_pins {
    ss,setup_ns      0.30
    ss,hold_ns       0.20
    ss,rdata_min_ns  0.35
    ss,rdata_max_ns  0.70
    ss,err_min_ns    0.30
    ss,err_max_ns    0.60
    ss,clk_pin_ff    30
    ff,setup_ns      0.12
    ff,hold_ns       0.10
    ff,rdata_min_ns  0.12
    ff,rdata_max_ns  0.30
    ff,err_min_ns    0.10
    ff,err_max_ns    0.25
    ff,clk_pin_ff    30
}
