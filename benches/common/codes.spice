* CODE PINS
* code_a holds until t_code_b, then code_b until t_code_c, then code_c
Vcode11 code11_source 0 pwl(0 {vdd*(floor(code_a/2048)-2*floor(code_a/4096))} {t_code_b} {vdd*(floor(code_a/2048)-2*floor(code_a/4096))} {t_code_b+200p} {vdd*(floor(code_b/2048)-2*floor(code_b/4096))}
+ {t_code_c} {vdd*(floor(code_b/2048)-2*floor(code_b/4096))} {t_code_c+200p} {vdd*(floor(code_c/2048)-2*floor(code_c/4096))})
Xcode11_buffer code11_source 0 0 vbench vbench code11 sky130_fd_sc_hd__buf_1
Vcode10 code10_source 0 pwl(0 {vdd*(floor(code_a/1024)-2*floor(code_a/2048))} {t_code_b} {vdd*(floor(code_a/1024)-2*floor(code_a/2048))} {t_code_b+200p} {vdd*(floor(code_b/1024)-2*floor(code_b/2048))}
+ {t_code_c} {vdd*(floor(code_b/1024)-2*floor(code_b/2048))} {t_code_c+200p} {vdd*(floor(code_c/1024)-2*floor(code_c/2048))})
Xcode10_buffer code10_source 0 0 vbench vbench code10 sky130_fd_sc_hd__buf_1
Vcode9 code9_source 0 pwl(0 {vdd*(floor(code_a/512)-2*floor(code_a/1024))} {t_code_b} {vdd*(floor(code_a/512)-2*floor(code_a/1024))} {t_code_b+200p} {vdd*(floor(code_b/512)-2*floor(code_b/1024))}
+ {t_code_c} {vdd*(floor(code_b/512)-2*floor(code_b/1024))} {t_code_c+200p} {vdd*(floor(code_c/512)-2*floor(code_c/1024))})
Xcode9_buffer code9_source 0 0 vbench vbench code9 sky130_fd_sc_hd__buf_1
Vcode8 code8_source 0 pwl(0 {vdd*(floor(code_a/256)-2*floor(code_a/512))} {t_code_b} {vdd*(floor(code_a/256)-2*floor(code_a/512))} {t_code_b+200p} {vdd*(floor(code_b/256)-2*floor(code_b/512))}
+ {t_code_c} {vdd*(floor(code_b/256)-2*floor(code_b/512))} {t_code_c+200p} {vdd*(floor(code_c/256)-2*floor(code_c/512))})
Xcode8_buffer code8_source 0 0 vbench vbench code8 sky130_fd_sc_hd__buf_1
Vcode7 code7_source 0 pwl(0 {vdd*(floor(code_a/128)-2*floor(code_a/256))} {t_code_b} {vdd*(floor(code_a/128)-2*floor(code_a/256))} {t_code_b+200p} {vdd*(floor(code_b/128)-2*floor(code_b/256))}
+ {t_code_c} {vdd*(floor(code_b/128)-2*floor(code_b/256))} {t_code_c+200p} {vdd*(floor(code_c/128)-2*floor(code_c/256))})
Xcode7_buffer code7_source 0 0 vbench vbench code7 sky130_fd_sc_hd__buf_1
Vcode6 code6_source 0 pwl(0 {vdd*(floor(code_a/64)-2*floor(code_a/128))} {t_code_b} {vdd*(floor(code_a/64)-2*floor(code_a/128))} {t_code_b+200p} {vdd*(floor(code_b/64)-2*floor(code_b/128))}
+ {t_code_c} {vdd*(floor(code_b/64)-2*floor(code_b/128))} {t_code_c+200p} {vdd*(floor(code_c/64)-2*floor(code_c/128))})
Xcode6_buffer code6_source 0 0 vbench vbench code6 sky130_fd_sc_hd__buf_1
Vcode5 code5_source 0 pwl(0 {vdd*(floor(code_a/32)-2*floor(code_a/64))} {t_code_b} {vdd*(floor(code_a/32)-2*floor(code_a/64))} {t_code_b+200p} {vdd*(floor(code_b/32)-2*floor(code_b/64))}
+ {t_code_c} {vdd*(floor(code_b/32)-2*floor(code_b/64))} {t_code_c+200p} {vdd*(floor(code_c/32)-2*floor(code_c/64))})
Xcode5_buffer code5_source 0 0 vbench vbench code5 sky130_fd_sc_hd__buf_1
Vcode4 code4_source 0 pwl(0 {vdd*(floor(code_a/16)-2*floor(code_a/32))} {t_code_b} {vdd*(floor(code_a/16)-2*floor(code_a/32))} {t_code_b+200p} {vdd*(floor(code_b/16)-2*floor(code_b/32))}
+ {t_code_c} {vdd*(floor(code_b/16)-2*floor(code_b/32))} {t_code_c+200p} {vdd*(floor(code_c/16)-2*floor(code_c/32))})
Xcode4_buffer code4_source 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_1
Vcode3 code3_source 0 pwl(0 {vdd*(floor(code_a/8)-2*floor(code_a/16))} {t_code_b} {vdd*(floor(code_a/8)-2*floor(code_a/16))} {t_code_b+200p} {vdd*(floor(code_b/8)-2*floor(code_b/16))}
+ {t_code_c} {vdd*(floor(code_b/8)-2*floor(code_b/16))} {t_code_c+200p} {vdd*(floor(code_c/8)-2*floor(code_c/16))})
Xcode3_buffer code3_source 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_1
Vcode2 code2_source 0 pwl(0 {vdd*(floor(code_a/4)-2*floor(code_a/8))} {t_code_b} {vdd*(floor(code_a/4)-2*floor(code_a/8))} {t_code_b+200p} {vdd*(floor(code_b/4)-2*floor(code_b/8))}
+ {t_code_c} {vdd*(floor(code_b/4)-2*floor(code_b/8))} {t_code_c+200p} {vdd*(floor(code_c/4)-2*floor(code_c/8))})
Xcode2_buffer code2_source 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_1
Vcode1 code1_source 0 pwl(0 {vdd*(floor(code_a/2)-2*floor(code_a/4))} {t_code_b} {vdd*(floor(code_a/2)-2*floor(code_a/4))} {t_code_b+200p} {vdd*(floor(code_b/2)-2*floor(code_b/4))}
+ {t_code_c} {vdd*(floor(code_b/2)-2*floor(code_b/4))} {t_code_c+200p} {vdd*(floor(code_c/2)-2*floor(code_c/4))})
Xcode1_buffer code1_source 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_1
Vcode0 code0_source 0 pwl(0 {vdd*(floor(code_a/1)-2*floor(code_a/2))} {t_code_b} {vdd*(floor(code_a/1)-2*floor(code_a/2))} {t_code_b+200p} {vdd*(floor(code_b/1)-2*floor(code_b/2))}
+ {t_code_c} {vdd*(floor(code_b/1)-2*floor(code_b/2))} {t_code_c+200p} {vdd*(floor(code_c/1)-2*floor(code_c/2))})
Xcode0_buffer code0_source 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_1
