* A stand-in for the line and bias: node 32 follows node 0 through a matched transmission line
* whose delay is one period at vctrl = root and falls by 2 periods a volt
.param period=39.0625n
.param vctrl_trim=0.9
.param root=0.76
.param tail=1
Vclk clk 0 pulse(0 1.8 {0.02*period} 200p 200p {period/2-200p} {period})
Xline clk line
.subckt line in
Vin in n0 0
Tline n0 0 n32 0 z0=50 td={tail*period*(1+2*(root-vctrl_trim))}
Rend n32 0 50
.ends
