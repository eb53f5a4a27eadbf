* test cells of the layout primitives, written by schematic.py from grid.py

.subckt nfet_l015_f1 D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt nfet_l015_f1_dummies D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDL S B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDR D B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt nfet_l015_f4 D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF2 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF3 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF4 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt nfet_l015_f4_dummies D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF2 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF3 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XF4 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDL S B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDR S B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt nfet_l050_f1 D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends

.subckt nfet_l050_f1_dummies D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XDL S B B B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XDR D B B B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends

.subckt nfet_l050_f4 D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF2 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF3 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF4 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends

.subckt nfet_l050_f4_dummies D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF2 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF3 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XF4 D G S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XDL S B B B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XDR S B B B sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends

.subckt pfet_l015_f1 D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt pfet_l015_f1_dummies D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDL S B B B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDR D B B B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt pfet_l015_f4 D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF2 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF3 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF4 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt pfet_l015_f4_dummies D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF2 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF3 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XF4 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDL S B B B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XDR S B B B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt pfet_l050_f1 D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt pfet_l050_f1_dummies D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XDL S B B B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XDR D B B B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt pfet_l050_f4 D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF2 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF3 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF4 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt pfet_l050_f4_dummies D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF2 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF3 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XF4 D G S B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XDL S B B B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XDR S B B B sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt pfet_side_tap D G S B
XF1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt strip_drawn PHI1 PHI2 VB1 VB2 INT VDD
XT1 n12 VB1 PHI1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XT2 n23 VB2 n12 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XT3 INT PHI2 n23 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt strip_wide_t1 PHI1 PHI2 VB1 VB2 INT VDD
XT1 n12 VB1 PHI1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1
XT2 n23 VB2 n12 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XT3 INT PHI2 n23 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
.ends

.subckt pair_pfet DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__pfet_01v8 L=1 W=1
XB1 DB GB S B sky130_fd_pr__pfet_01v8 L=1 W=1
XB2 DB GB S B sky130_fd_pr__pfet_01v8 L=1 W=1
XA2 DA GA S B sky130_fd_pr__pfet_01v8 L=1 W=1
XDL DA B B B sky130_fd_pr__pfet_01v8 L=1 W=1
XDR DA B B B sky130_fd_pr__pfet_01v8 L=1 W=1
.ends

.subckt pair_nfet DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
XB1 DB GB S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
XB2 DB GB S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
XA2 DA GA S B sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
.ends

.subckt pair_nfet_min DA DB GA GB S B
XB1 DB GB S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XB2 DB GB S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XA1 DA GA S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XA2 DA GA S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XA3 DA GA S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XA4 DA GA S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XB3 DB GB S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XB4 DB GB S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDL S B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDR S B B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt mirror_nfet DA DB G S B
XA1 DA G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XA2 DA G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XB1 DB G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XB2 DB G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XB3 DB G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XB4 DB G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XA3 DA G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XA4 DA G S B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XDL S B B B sky130_fd_pr__nfet_01v8 L=8 W=0.5
XDR S B B B sky130_fd_pr__nfet_01v8 L=8 W=0.5
.ends

.subckt mirror_nfet_ratio DA DB G S B
XB1 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB2 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB3 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB4 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XA1 DA G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XA2 DA G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB5 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB6 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB7 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
XB8 DB G S B sky130_fd_pr__nfet_01v8 L=6 W=0.5
.ends

.subckt diode_nfet DA DB S B
XA1 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.84
XB1 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.84
XB2 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.84
XA2 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.84
XDL DA B B B sky130_fd_pr__nfet_01v8 L=6 W=0.84
XDR DA B B B sky130_fd_pr__nfet_01v8 L=6 W=0.84
.ends

.subckt diode_pfet DA DB S B
XB1 DB DA S B sky130_fd_pr__pfet_01v8 L=0.5 W=1
XA1 DA DA S B sky130_fd_pr__pfet_01v8 L=0.5 W=1
XA2 DA DA S B sky130_fd_pr__pfet_01v8 L=0.5 W=1
XB2 DB DA S B sky130_fd_pr__pfet_01v8 L=0.5 W=1
XDL DB B B B sky130_fd_pr__pfet_01v8 L=0.5 W=1
XDR DB B B B sky130_fd_pr__pfet_01v8 L=0.5 W=1
.ends

.subckt diode_nfet_ends DA DB S B
XA1 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XA2 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XB1 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XB2 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XB3 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XB4 DB DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XA3 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
XA4 DA DA S B sky130_fd_pr__nfet_01v8 L=6 W=0.42
.ends

.subckt trigger_feedback IN OUT VBP VBN FB VDD VSS
XPL1 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPL2 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPI OUT IN p VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42
XNI OUT IN n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XNL1 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XNL2 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XNL3 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XPF OUT FB f VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42
XFL1 f VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XFL2 f VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
.ends

.subckt trigger_plain IN OUT VBP VBN VDD VSS
XPL1 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPL2 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPL3 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPL4 p VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42
XPI OUT IN p VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42
XNI OUT IN n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XNL1 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XNL2 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XNL3 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
XNL4 n VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42
.ends

.subckt logic_inv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
.ends

.subckt logic_inv_long_n A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=5.8 W=0.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.63
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.63
.ends

.subckt logic_inv_long_p A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42
.ends

.subckt logic_nand2 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
.ends

.subckt logic_nand3 A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
.ends

.subckt logic_nor2 A B Y VDD VSS
XP1 Y A p1 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt logic_switch A D VDD VSS
XN1 D A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.63
XN2 D A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.63
.ends

.subckt logic_row A1 Y1 A2 B2 C2 Y2 A3 B3 Y3 A4 D4 A5 Y5 VDD VSS
XN11 Y1 A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP11 Y1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XN12 Y2 A2 n12 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN22 n12 B2 n22 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN32 n22 C2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP12 Y2 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP22 Y2 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP32 Y2 C2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP13 Y3 A3 p13 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XP23 p13 B3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84
XN13 Y3 A3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN23 Y3 B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN14 D4 A4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.63
XN24 D4 A4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.63
XN15 Y5 A5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XP15 Y5 A5 VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42
.ends

.subckt res_straight R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10
.ends

.subckt res_bent R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=36
.ends

.subckt res_even R0 R1 VSS
XR1 R0 R1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=20
.ends

.subckt mim_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 m=1
.ends

.subckt mim_2x1 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 m=2
.ends

.subckt mim_2x2 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 m=4
.ends
