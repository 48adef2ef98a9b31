.subckt replica_bias vctrl bias_en vbn vbp vdd vss

* ENABLE
* The pulls are driven two and three gates after the switches, so the legs open first.
Xen1_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xen1_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xen2_p en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xen2_n en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xen3_p en_db en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xen3_n en_db en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DEGENERATED LEG
Xdeg_sw deg_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, negligible drop
Xdeg_diode0 deg_mirror deg_mirror deg_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, leaves headroom at vctrl = vdd
Xdeg_diode1 deg_mirror deg_mirror deg_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, leaves headroom at vctrl = vdd
Xdeg_diode2 deg_mirror deg_mirror deg_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, leaves headroom at vctrl = vdd
Xdeg_diode3 deg_mirror deg_mirror deg_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, leaves headroom at vctrl = vdd
Xdeg deg_mirror vctrl deg_src vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ sets the lock between 0.77 and 0.98 V over the corners
Xdeg_r deg_src vss vss sky130_fd_pr__res_high_po_0p35 l=21

* VBN DIODE
Xmirror_sw mirror_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, negligible drop
Xmirror0 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror1 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror2 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror3 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror4 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror5 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror6 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror7 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror8 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror9 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror10 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror11 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror12 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror13 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror14 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror15 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror16 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror17 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror18 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xmirror19 vbn deg_mirror mirror_top vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ five times the degenerated leg
Xdiode_n0 vbn vbn diode_n_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xdiode_n1 vbn vbn diode_n_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xdiode_n2 vbn vbn diode_n_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xdiode_n3 vbn vbn diode_n_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xdiode_n4 vbn vbn diode_n_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xdiode_n_sw diode_n_src bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, negligible drop

* MINIMUM LEG
* The enabled bias never falls below this current, so at vctrl = 0 the line still passes
* the clock at every corner while the longest delay stays above 1.3 periods at ff_cold.
Xmin_sw min_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xmin_r min_top vbn vss sky130_fd_pr__res_high_po_0p35 l=121

* VBP REPLICA
* Seven units here against five at vbn, for the gm that keeps the vbp pole under 10 ns.
Xreplica_n0 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n1 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n2 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n3 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n4 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n5 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_n6 vbp vbn replica_src vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the line's starving nMOS
Xreplica_sw replica_src bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, negligible drop
Xdiode_p_sw diode_p_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, negligible drop
Xdiode_p0 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p1 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p2 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p3 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p4 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p5 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS
Xdiode_p6 vbp vbp diode_p_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the line's starving pMOS

* POWER-DOWN PULLS
Xpull_n vbn en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xpull_p vbp en_db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DECOUPLING
* The line's own starving gates hold about 1.1 pF on vbn and 2.2 pF on vbp to their rails,
* so vbn gets only a little more and vbp none, which keeps both poles under 10 ns.
Xcap_n0 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 0.55 pF in all at the lock voltage
Xcap_n1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 0.55 pF in all at the lock voltage

.ends
