* filter and its sampler load
xdut inp inn outp outn c0 c1 c2 c3 c4 c5 rh vcc vddd 0 cavel
xs outp outn clk 0 sampler
